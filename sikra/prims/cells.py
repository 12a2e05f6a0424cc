"""The channel's switches, level shifters, VLOW-good detector and interlock, as cell descriptions, and the grouped
cells that the channel places: the switch row, the shifter bank and the detector."""

from ..cell import Cell, Fet, grouped

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"


def nfet(name, drain, gate, source, w, l, nf=1, row=0):
    return Fet(name, NMOS, drain, gate, source, "VSS", w, l, nf, row=row)


def pfet(name, drain, gate, source, w, l, nf=1, body="VDD", upright=False):
    return Fet(name, PMOS, drain, gate, source, body, w, l, nf, upright=upright)


SHIFTER_PORTS = ("IN", "OUT", "OUTB", "GOOD", "BAD", "VDD", "VLOW", "VSS")


def shifter_fets(forced):
    return (
        # input inverter on VLOW, in its own n-well
        pfet("MPI", "INB", "IN", "VLOW", 1, 0.5, body="VLOW"),
        nfet("MNI", "INB", "IN", "VSS", 0.5, 0.5),

        # pull-downs, each behind a leg switch that GOOD holds off while BAD forces the latch
        nfet("MN1", "OUTB", "IN", "X1", 2, 0.5),
        nfet("MG1", "X1", "GOOD", "VSS", 1, 0.5),
        nfet("MN2", "OUT", "INB", "X2", 2, 0.5, row=1),
        nfet("MG2", "X2", "GOOD", "VSS", 1, 0.5, row=1),

        # cross-coupled loads
        pfet("MP1", "OUTB", "OUT", "VDD", 0.42, 1),
        pfet("MP2", "OUT", "OUTB", "VDD", 0.42, 1),

        nfet("MF", forced, "BAD", "VSS", 0.5, 0.5, row=1),
    )


def shifter():
    return Cell("shifter", SHIFTER_PORTS, shifter_fets("OUT"),
                "1.8 V to 5 V level shifter, held with OUT low while BAD is high")


def shifter_hi():
    return Cell("shifter_hi", SHIFTER_PORTS, shifter_fets("OUTB"),
                "1.8 V to 5 V level shifter, held with OUT high while BAD is high")


def vlowgood():
    fets = (
        # latch: the NV stack pulls A down against PA once VLOW passes the threshold. Two devices
        # in series leak far less than one with VLOW at 0 V, which lets LK win then.
        nfet("NV", "A", "VLOW", "N1", 3, 1),
        nfet("NV2", "N1", "VLOW", "VSS", 3, 1),
        pfet("PA", "A", "B", "VDD", 0.42, 4, upright=True),
        # PB is kept weaker than PA, so that A wins the race as VDD rises and the latch comes up in BAD
        pfet("PB", "B", "A", "VDD", 0.42, 8, upright=True),
        nfet("NB", "B", "A", "VSS", 0.42, 1),

        # Off-state leakage of LK lifts A again once VLOW has fallen, with no static current. Its
        # 8 um fingers sit in a model bin that leaks several times more per um than 4 um fingers.
        pfet("LK", "A", "VDD", "VDD", 48, 0.5, nf=6),

        # output inverters
        pfet("PO1", "BAD", "B", "VDD", 0.42, 0.5),
        nfet("NO1", "BAD", "B", "VSS", 0.42, 0.5),
        pfet("PO2", "GOOD", "A", "VDD", 0.42, 0.5),
        nfet("NO2", "GOOD", "A", "VSS", 0.42, 0.5),
    )
    return Cell("vlowgood", ("VLOW", "GOOD", "BAD", "VDD", "VSS"), fets,
                "VLOW-good detector on VDD, no static current in either state")


def interlock():
    fets = (
        # NG = AND(CATH, ANODB), a NAND and an inverter
        pfet("PN1", "NGB", "CATH", "VDD", 1, 0.5),
        pfet("PN2", "NGB", "ANODB", "VDD", 1, 0.5),
        nfet("NN1", "NGB", "CATH", "Y", 0.5, 0.5),
        nfet("NN2", "Y", "ANODB", "VSS", 0.5, 0.5),
        pfet("PN3", "NG", "NGB", "VDD", 1, 0.5),
        nfet("NN3", "NG", "NGB", "VSS", 0.5, 0.5),

        # PG = NAND(ANOD, CATHB), active low
        pfet("PP1", "PG", "ANOD", "VDD", 1, 0.5),
        pfet("PP2", "PG", "CATHB", "VDD", 1, 0.5),
        nfet("NP1", "PG", "ANOD", "Z", 0.5, 0.5),
        nfet("NP2", "Z", "CATHB", "VSS", 0.5, 0.5),
    )
    return Cell("interlock", ("CATH", "CATHB", "ANOD", "ANODB", "NG", "PG", "VDD", "VSS"), fets,
                "polarity switch gates, both open while CATH and ANOD are both high")


def nswitch():
    fets = (
        nfet("MS", "G", "EN", "BIAS", 2, 0.5),
        nfet("MZ", "G", "ENB", "VSS", 2, 0.5),
    )
    return Cell("nswitch", ("BIAS", "G", "EN", "ENB", "VSS"), fets, "NDAC branch gate switch")


def pswitch():
    fets = (
        pfet("MS", "G", "ENB", "BIAS", 4, 0.5),
        pfet("MZ", "G", "EN", "VDD", 4, 0.5),
    )
    return Cell("pswitch", ("BIAS", "G", "EN", "ENB", "VDD"), fets, "PDAC branch gate switch")


def npol():
    return Cell("npol", ("D", "OUT", "G", "VSS"), (nfet("M", "OUT", "G", "D", 8, 0.5, nf=2),),
                "NMOS polarity switch")


def ppol():
    return Cell("ppol", ("D", "OUT", "G", "VDD"), (pfet("M", "OUT", "G", "D", 20, 0.5, nf=4),),
                "PMOS polarity switch")


def tgate():
    fets = (
        nfet("MN", "A", "EN", "B", 4, 0.5),
        pfet("MP", "A", "ENB", "B", 8, 0.5, nf=2),
    )
    return Cell("tgate", ("A", "B", "EN", "ENB", "VDD", "VSS"), fets, "discharge transmission gate")


def group_name(base, bits):
    return base if bits == 4 else f"{base}{bits}"


def switchrow(bits=4):
    """The code switches of each bit in a slice, the polarity switches in one, the discharge gate and the interlock."""
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    parts = []
    for index in range(bits):
        code = {"EN": f"C{index}", "ENB": f"CB{index}"}
        parts.append((f"nsw{index}", nswitch(), {"BIAS": "IREFN", "G": f"GN{index}", **code, "VSS": "VSS"},
                      f"code{index}"))
        parts.append((f"psw{index}", pswitch(), {"BIAS": "IREFP", "G": f"GP{index}", **code, "VDD": "VDD"},
                      f"code{index}"))
    parts += [
        ("npol", npol(), {"D": "DN", "OUT": "OUT", "G": "NG", "VSS": "VSS"}, "polarity"),
        ("ppol", ppol(), {"D": "DP", "OUT": "OUT", "G": "PG", "VDD": "VDD"}, "polarity"),
        ("discharge", tgate(), {"A": "OUT", "B": "VMID", "EN": "DISCH5", "ENB": "DISCHB5", **supplies}, None),
        ("interlock", interlock(), {"CATH": "CATH5", "CATHB": "CATHB5", "ANOD": "ANOD5", "ANODB": "ANODB5",
                                    "NG": "NG", "PG": "PG", **supplies}, None),
    ]
    ports = ["IREFN", "IREFP", *[f"GN{index}" for index in range(bits)], *[f"GP{index}" for index in range(bits)],
             *[net for index in range(bits) for net in (f"C{index}", f"CB{index}")],
             "CATH5", "CATHB5", "ANOD5", "ANODB5", "DISCH5", "DISCHB5", "DN", "DP", "OUT", "VMID", "VDD", "VSS"]
    return grouped(group_name("switchrow", bits), ports, parts,
                   "code switches, polarity switches, discharge gate and interlock of the channel")


def shifter_inputs(bits):
    """The shifter bank's slices: input, output, complement, and whether the shifter is held high."""
    found = [(f"CODE{index}", f"C{index}", f"CB{index}", False) for index in range(bits)]
    return found + [("CATH", "CATH5", "CATHB5", False), ("ANOD", "ANOD5", "ANODB5", False),
                    ("DISCH", "DISCH5", "DISCHB5", True)]


def shifterbank(bits=4):
    """The channel's level shifters side by side, sharing one VLOW well, one p+ ring and one VDD well."""
    supplies = {"GOOD": "GOOD", "BAD": "BAD", "VDD": "VDD", "VLOW": "VLOW", "VSS": "VSS"}
    parts = []
    ports = []
    for net, out, outb, high in shifter_inputs(bits):
        cell = shifter_hi() if high else shifter()
        parts.append((net.lower(), cell, {"IN": net, "OUT": out, "OUTB": outb, **supplies}, None))
        ports += [net, out, outb]
    return grouped(group_name("shifterbank", bits), ports + list(supplies), parts,
                   "1.8 V to 5 V level shifters of the channel")


def cell_set():
    """The grouped cells of the 4-bit channel, in build order."""
    return [shifterbank(), switchrow(), vlowgood()]

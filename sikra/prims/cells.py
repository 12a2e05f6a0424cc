"""The channel's switches, level shifters, VLOW-good detector and interlock, as cell descriptions."""

from ..cell import Cell, Fet

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"


def nfet(name, drain, gate, source, w, l, nf=1):
    return Fet(name, NMOS, drain, gate, source, "VSS", w, l, nf)


def pfet(name, drain, gate, source, w, l, nf=1, body="VDD"):
    return Fet(name, PMOS, drain, gate, source, body, w, l, nf)


SHIFTER_PORTS = ("IN", "OUT", "OUTB", "GOOD", "BAD", "VDD", "VLOW", "VSS")


def shifter_fets(forced):
    return (
        # input inverter on VLOW, in its own n-well
        pfet("MPI", "INB", "IN", "VLOW", 1, 0.5, body="VLOW"),
        nfet("MNI", "INB", "IN", "VSS", 0.5, 0.5),

        # pull-downs, each behind a leg switch that GOOD holds off while BAD forces the latch
        nfet("MN1", "OUTB", "IN", "X1", 2, 0.5),
        nfet("MG1", "X1", "GOOD", "VSS", 1, 0.5),
        nfet("MN2", "OUT", "INB", "X2", 2, 0.5),
        nfet("MG2", "X2", "GOOD", "VSS", 1, 0.5),

        # cross-coupled loads
        pfet("MP1", "OUTB", "OUT", "VDD", 0.42, 1),
        pfet("MP2", "OUT", "OUTB", "VDD", 0.42, 1),

        nfet("MF", forced, "BAD", "VSS", 0.5, 0.5),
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
        pfet("PA", "A", "B", "VDD", 0.42, 4),
        # PB is kept weaker than PA, so that A wins the race as VDD rises and the latch comes up in BAD
        pfet("PB", "B", "A", "VDD", 0.42, 8),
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


def cell_set():
    """Every cell of the channel that is not a DAC tile, in build order."""
    return [shifter(), shifter_hi(), vlowgood(), interlock(), nswitch(), pswitch(), npol(), ppol(), tgate()]

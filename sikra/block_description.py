"""Blocks assembled from tiles and cells: one description of instances and nets, the netlist written from it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import SikraError
from .netlist import check_no_multiplier

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


@dataclass
class Instance:
    """One tile or cell in a block; pins maps each of the part's ports to a block net."""
    name: str
    part: object
    pins: dict

    @property
    def ports(self):
        part = self.part
        return list(part.ports) if hasattr(part, "ports") else list(part.nets().ports)

    def card(self):
        missing = [port for port in self.ports if port not in self.pins]
        extra = [pin for pin in self.pins if pin not in self.ports]
        if missing or extra:
            raise SikraError(f"instance {self.name} of {self.part.name}: unconnected ports {missing}, "
                             f"unknown pins {extra}")
        return f"X{self.name} {' '.join(self.pins[port] for port in self.ports)} {self.part.name}"


@dataclass
class Block:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def add(self, name, part, **pins):
        if any(instance.name == name for instance in self.instances):
            raise SikraError(f"block {self.name} has two instances named {name}")
        for pin, net in pins.items():
            if not NET.match(net):
                raise SikraError(f"{name}.{pin}: net '{net}' is not a plain identifier")
        self.instances.append(Instance(name, part, pins))

    def parts(self):
        """Each distinct tile or cell, in order of first use."""
        seen = {}
        for instance in self.instances:
            seen.setdefault(instance.part.name, instance.part)
        return list(seen.values())

    def check(self):
        folded = {}
        for net in list(self.ports) + [net for instance in self.instances for net in instance.pins.values()]:
            other = folded.setdefault(net.upper(), net)
            if other != net:
                raise SikraError(f"block {self.name}: nets {other} and {net} differ only in case, "
                                 "which SPICE reads as one net")
        nets = {}
        for instance in self.instances:
            instance.card()
            for net in instance.pins.values():
                nets[net] = nets.get(net, 0) + 1
        unused = [port for port in self.ports if port not in nets]
        if unused:
            raise SikraError(f"block {self.name}: ports {', '.join(unused)} reach no instance")
        dangling = sorted(net for net, count in nets.items() if count == 1 and net not in self.ports)
        if dangling:
            raise SikraError(f"block {self.name}: nets {', '.join(dangling)} reach only one pin")
        return self

    def netlist(self):
        """The parts' own subcircuits, then the block as a hierarchy of them."""
        self.check()
        texts = [f"* {self.name}, written by sikra.block_description from the block description"]
        defined = set()
        for part in self.parts():
            text = part.netlist()
            # a subcircuit shared by two parts (a unit cell) is written once
            kept, skip = [], False
            for line in text.splitlines():
                head = line.split()
                if head[:1] == [".subckt"]:
                    skip = head[1] in defined
                    defined.add(head[1])
                if not skip:
                    kept.append(line)
                if head[:1] == [".ends"]:
                    skip = False
            texts.append("\n".join(kept))
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.card() for instance in self.instances]
        lines.append(f".ends {self.name}")
        texts.append("\n".join(lines) + "\n")
        text = "\n".join(texts)
        check_no_multiplier(text)
        return text

    def write_netlist(self, out):
        path = Path(out) / "netlist" / f"{self.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.netlist())
        return path

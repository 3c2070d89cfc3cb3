import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "vco" / "ring_vco.spice"
SIZING = "vco/sizing.toml"
TOP = "ring_vco"
KIT = "sky130_fd_pr__"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class FlatDevice:
    """One instance line of the schematic, moved to the top level: path like XBIAS.XMSW, its repeat
    field as the template writes it, its nets in the top's names, model and size parameters."""
    path: str
    repeat: str
    nets: tuple
    model: str
    params: str

    @property
    def size(self):
        match = re.search(r"\bw=\{(\w+)\.w\}", self.params)
        return match.group(1) if match else None

    @property
    def name(self):
        return self.path.replace(".", "_")

    def template_line(self):
        return f"{self.name}{self.repeat} {' '.join(self.nets)} {self.model} {self.params}"


@dataclass(frozen=True)
class Leaf:
    """A primitive cell of a block: an array of transistors or of MiM units, its devices by letter.
    A matched leaf holds devices whose offset matters, and the centroid check runs on it."""
    name: str
    pattern: str
    devices: dict
    matched: bool = False
    mim: bool = False
    paired: bool = False
    pairs: tuple = ()


@dataclass(frozen=True)
class Block:
    """A sub-block cell: the schematic paths that it holds and the leaves that draw them."""
    paths: tuple
    leaves: tuple


def leaf(name, pattern, **devices):
    return Leaf(name, pattern, devices)


def matched(name, pattern, **devices):
    return Leaf(name, pattern, devices, matched=True)


def differential(name, pattern, **devices):
    """A matched leaf of two devices whose drains, and gates where they differ, are pairs."""
    return Leaf(name, pattern, devices, matched=True, paired=True)


def capacitors(name, pattern, **devices):
    return Leaf(name, pattern, devices, mim=True)


# every device of ring_vco sits in one cell; a cell placed more than once lists each copy's devices
DRAWN = {
    "crossed_pair": (("XS1.XM1", "XS1.XM2"),),
    "input_pair": (("XS2.XM1", "XS2.XM2"),),
    "output_pair": (("XS3.XM1", "XS3.XM2"),),
    "stage_loads": (("XS1.XM3", "XS1.XM4", "XS2.XM3", "XS2.XM4", "XS3.XM3", "XS3.XM4", "XREPLICA.XM5"),),
    "tail_mirror": (("XMIRROR.XMP0", "XMIRROR.XM12A", "XMIRROR.XM12B", "XMIRROR.XM12C", "XMIRROR.XMI1"),),
    "cd_array": (("XC1P", "XC1N", "XC2P", "XC2N", "XC3P", "XC3N"),),
}

BLOCKS = {
    "bias": Block(("XBIAS",), (
        matched("mirror", "DAABBCCBBD/DBBCCBBAAD", A="XBIAS.XMB0", B="XBIAS.XMB1", C="XBIAS.XMBC"),
        leaf("level", "DBAABD", A="XBIAS.XMG1", B="XBIAS.XMG2"),
        leaf("off", "DAABBCCEED", A="XBIAS.XMIBOFF", B="XBIAS.XMNBOFF", C="XBIAS.XMPCOFF", E="XBIAS.XMGOFF"),
        leaf("switch", "DAD", A="XBIAS.XMSW"),
        leaf("diode", "DAAAAD", A="XBIAS.XMBP"),
        leaf("source", "DAAD", A="XBIAS.XMGP"),
        leaf("poff", "DAAD", A="XBIAS.XMPBOFF"),
        leaf("cascode_switch", "DAAD", A="XBIAS.XMPCS"),
        leaf("cascode_diode", "DAD", A="XBIAS.XMPC"),
    )),
    "vtoi": Block(("XVTOI",), (
        matched("divider", "DBAABD", A="XVTOI.XMDU", B="XVTOI.XMDL"),
        leaf("mvi", "DAAD", A="XVTOI.XMVI"),
        leaf("mcas", "DAD", A="XVTOI.XMCAS"),
        matched("load", "DAABBD/DBBAAD", A="XVTOI.XA2.XMLA", B="XVTOI.XA2.XMLB"),
        leaf("off", "DAAD", A="XVTOI.XMCGOFF"),
        leaf("offset", "DAAAAAAD/DAAAAAAD", A="XVTOI.XMOFF"),
        leaf("tail", "DAAAAD", A="XVTOI.XA2.XMT"),
        differential("pair", "DAABBD/DBBAAD", A="XVTOI.XA2.XMA", B="XVTOI.XA2.XMB"),
        capacitors("comp", "A", A="XVTOI.XCC"),
    )),
    "replica_amp": Block(("XREPLICA.XA1", "XREPLICA.XMS1"), (
        matched("load", "DAABBD/DBBAAD", A="XREPLICA.XA1.XMLA", B="XREPLICA.XA1.XMLB"),
        leaf("gain", "DAAD", A="XREPLICA.XA1.XMN2"),
        leaf("zero", "DAD", A="XREPLICA.XA1.XMRZ"),
        matched("sources", "DAABBAABBD/DBBAABBAAD", A="XREPLICA.XA1.XMT", B="XREPLICA.XA1.XMP2"),
        differential("pair", "DAABBD/DBBAAD", A="XREPLICA.XA1.XMA", B="XREPLICA.XA1.XMB"),
        leaf("follower", "DAAD", A="XREPLICA.XMS1"),
        capacitors("miller", "AA/AA", A="XREPLICA.XA1.XCM"),
    )),
    "replica_switches": Block(("XREPLICA.XMRS", "XREPLICA.XMRCLAMP", "XREPLICA.XCRI", "XREPLICA.XMPU",
                               "XREPLICA.XMBS", "XREPLICA.XMBP", "XREPLICA.XMHOLD"), (
        leaf("sink", "DAAAAAAD", A="XREPLICA.XMRS"),
        leaf("off", "DAABBD", A="XREPLICA.XMRCLAMP", B="XREPLICA.XMHOLD"),
        leaf("pullup", "DAAAAD", A="XREPLICA.XMPU"),
        leaf("boost", "DAAAAAAAAAAD", A="XREPLICA.XMBP"),
        leaf("boost_switch", "DAAD", A="XREPLICA.XMBS"),
        capacitors("cap", "AAA/AAA/AAA", A="XREPLICA.XCRI"),
    )),
    "sequence": Block(("XSEQ", "XE1", "XE2"), (
        # every inverter's nMOS, the latches' first nMOS and the timer's discharge, all on VSS
        leaf("pulldown", "DAABBCCEEFFGGHHD/DIIJJKKLLMMNNOOD",
             A="XE1.XMN", B="XE2.XMN", C="XSEQ.XCI.XMN", E="XSEQ.XCB.XMN", F="XSEQ.XG1I.XMN",
             G="XSEQ.XG2I.XMN", H="XSEQ.XTI.XMN", I="XSEQ.XRI.XMN", J="XSEQ.XH.XMN", K="XSEQ.XL1A.XMN1",
             L="XSEQ.XL1B.XMN1", M="XSEQ.XL2A.XMN1", N="XSEQ.XL2B.XMN1", O="XSEQ.XMTD"),
        # the nand stacks and the latches' second nMOS
        leaf("stacks", "DBAABCCFEEFGGD/DIHHIJJLKKLMMD",
             A="XSEQ.XG1.XMN1", B="XSEQ.XG1.XMN2", C="XSEQ.XL1A.XMN2", E="XSEQ.XG2.XMN1", F="XSEQ.XG2.XMN2",
             G="XSEQ.XL1B.XMN2", H="XSEQ.XR.XMN1", I="XSEQ.XR.XMN2", J="XSEQ.XL2A.XMN2", K="XSEQ.XB.XMN1",
             L="XSEQ.XB.XMN2", M="XSEQ.XL2B.XMN2"),
        leaf("gain", "DAAD", A="XSEQ.XMCS"),
        matched("load", "DAABBD/DBBAAD", A="XSEQ.XC.XMLA", B="XSEQ.XC.XMLB"),
        # every inverter's pMOS and the nands' first pMOS, all on VDD
        leaf("pullup", "DAABBCCEEFFGGHHD/DIIJJKKLLMMNND",
             A="XE1.XMP", B="XE2.XMP", C="XSEQ.XCI.XMP", E="XSEQ.XCB.XMP", F="XSEQ.XG1I.XMP",
             G="XSEQ.XG2I.XMP", H="XSEQ.XTI.XMP", I="XSEQ.XRI.XMP", J="XSEQ.XH.XMP", K="XSEQ.XG1.XMP1",
             L="XSEQ.XG2.XMP1", M="XSEQ.XR.XMP1", N="XSEQ.XB.XMP1"),
        # the nors' stacks and the nands' second pMOS
        leaf("pstacks", "DABBACCEFFEGGD/DHIIHJJKLLKMMD",
             A="XSEQ.XL1A.XMP1", B="XSEQ.XL1A.XMP2", C="XSEQ.XG1.XMP2", E="XSEQ.XL1B.XMP1",
             F="XSEQ.XL1B.XMP2", G="XSEQ.XG2.XMP2", H="XSEQ.XL2A.XMP1", I="XSEQ.XL2A.XMP2", J="XSEQ.XR.XMP2",
             K="XSEQ.XL2B.XMP1", L="XSEQ.XL2B.XMP2", M="XSEQ.XB.XMP2"),
        leaf("switches", "DAABBD", A="XSEQ.XMCSOFF", B="XSEQ.XMTS"),
        matched("sources", "DAABBAAD", A="XSEQ.XC.XMT", B="XSEQ.XMCSL"),
        leaf("timer_source", "DAD", A="XSEQ.XMTP"),
        differential("pair", "DAABBD/DBBAAD", A="XSEQ.XC.XMA", B="XSEQ.XC.XMB"),
        capacitors("timer", "AA/AA", A="XSEQ.XCT"),
    )),
    "cascodes": Block(("XMIRROR.XMP0C", "XMIRROR.XM12AC", "XMIRROR.XM12BC", "XMIRROR.XM12CC", "XMIRROR.XMI1C",
                       "XMIRROR.XMPMOFF"), (
        leaf("stages", "D" + "A" * 24 + "D/D" + "B" * 24 + "D/D" + "C" * 24 + "D",
             A="XMIRROR.XM12AC", B="XMIRROR.XM12BC", C="XMIRROR.XM12CC"),
        leaf("reference", "D" + "A" * 12 + "D/D" + "B" * 26 + "D", A="XMIRROR.XMP0C", B="XMIRROR.XMI1C"),
        leaf("off", "DAAD", A="XMIRROR.XMPMOFF"),
    )),
    # the stage nodes' pins side by side, each positive node left of its negative one, as the stage cells give them
    "park": Block(("XS1.XMPP", "XS1.XMPN", "XS2.XMPP", "XS2.XMPN", "XS3.XMPP", "XS3.XMPN"), (
        Leaf("switches", "DAABBCCD/DEEFFGGD", dict(A="XS1.XMPP", B="XS2.XMPP", C="XS3.XMPP",
                                                   E="XS1.XMPN", F="XS2.XMPN", G="XS3.XMPN"),
             pairs=(("N1P", "N1N"), ("N2P", "N2N"), ("OUTP", "OUTN"))),
    )),
}


# the schematic, flattened

def statements(text):
    """Each line of a netlist that is not blank or a comment, as (line number, words, first word in
    lower case)."""
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if words and not words[0].startswith("*"):
            yield number, words, words[0].lower()


def read_subcircuits(text):
    """Each .subckt of a netlist as (ports, instance lines)."""
    found, current = {}, None
    for number, words, head in statements(text):
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise BlockError(f"line {number}: a .subckt inside another, or without a name")
            current = words[1]
            found[current] = (tuple(words[2:]), [])
        elif head == ".ends":
            if current is None:
                raise BlockError(f"line {number}: .ends outside a .subckt")
            current = None
        elif current is not None:
            if not words[0].upper().startswith("X"):
                raise BlockError(f"line {number}: {words[0]} is not an instance")
            found[current][1].append((number, words))
    if current is not None:
        raise BlockError(f"{current} has no .ends")
    return found


def flatten(text, top=TOP):
    """The kit devices of the top subcircuit with its hierarchy written out. A net of the top keeps
    its name in upper case, and a net inside an instance is named by its path, as XBIAS_PCS."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise BlockError(f"no .subckt {top}")
    devices = []

    def walk(name, path, nets, depth):
        if depth > 8:
            raise BlockError(f"{'.'.join(path)}: subcircuits nest too deep")
        ports, lines = subcircuits[name]
        # ngspice and netgen read net names in either case as one net
        seen = {}
        for local in list(ports) + [word for _, words in lines for word in words[1:] if not word.startswith(KIT)
                                    and "=" not in word and word not in subcircuits]:
            if seen.setdefault(local.upper(), local) != local:
                raise BlockError(f"{name}: nets {seen[local.upper()]} and {local} differ only in case")

        def net(local):
            return nets[local] if local in nets else "_".join(path + [local]).upper()

        for number, words in lines:
            match = re.fullmatch(r"(X\w+)(\[[^\]]+\])?", words[0])
            if not match:
                raise BlockError(f"line {number}: {words[0]} is not NAME or NAME[count]")
            label, repeat = match.group(1), match.group(2) or ""
            model = next((word for word in words if word.startswith(KIT)), None)
            if model:
                terminals = 4 if model in (NFET, PFET) else 2
                position = words.index(model)
                if position != 1 + terminals:
                    raise BlockError(f"line {number}: {model} takes {terminals} nets")
                devices.append(FlatDevice(".".join(path + [label]), repeat,
                                          tuple(net(word) for word in words[1:position]), model,
                                          " ".join(words[position + 1:])))
                continue
            child = words[-1]
            if child not in subcircuits:
                raise BlockError(f"line {number}: no .subckt {child}")
            child_ports = subcircuits[child][0]
            if repeat or len(words) - 2 != len(child_ports):
                raise BlockError(f"line {number}: {label} gives {len(words) - 2} nets to {child}'s "
                                 f"{len(child_ports)} ports")
            walk(child, path + [label], dict(zip(child_ports, (net(word) for word in words[1:-1]))), depth + 1)

    ports = subcircuits[top][0]
    walk(top, [], {port: port.upper() for port in ports}, 0)
    paths = [device.path for device in devices]
    if len(set(paths)) != len(paths):
        raise BlockError("two devices flatten to one path")
    return devices


def holds(path, prefixes):
    return any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)


def copies(drawn=None, blocks=None):
    """The schematic paths of each copy of every cell of ring_vco, by cell."""
    found = dict(DRAWN if drawn is None else drawn)
    found.update({cell: (block.paths,) for cell, block in (BLOCKS if blocks is None else blocks).items()})
    return found


def partition(devices, drawn=None, blocks=None):
    """Each device's cell and copy, as {path: (cell, copy)}; a device in no cell or in two is refused."""
    blocks = BLOCKS if blocks is None else blocks
    placed = {}
    problems = []
    for device in devices:
        found = [(cell, number) for cell, listed in copies(drawn, blocks).items()
                 for number, paths in enumerate(listed)
                 if holds(device.path, paths)]
        if not found:
            problems.append(f"{device.path} is in no cell")
        elif len(found) > 1:
            problems.append(f"{device.path} is in {' and '.join(f'{cell}' for cell, _ in found)}")
        else:
            placed[device.path] = found[0]

    # within a block, every device in exactly one leaf
    by_path = {device.path: device for device in devices}
    for cell, block in blocks.items():
        mine = {path for path, (owner, _) in placed.items() if owner == cell}
        seen = {}
        for part in block.leaves:
            for path in part.devices.values():
                if path not in by_path:
                    problems.append(f"{cell}_{part.name}: {path} is not a device of the schematic")
                elif path in seen:
                    problems.append(f"{path} is drawn in {cell}_{seen[path]} and {cell}_{part.name}")
                else:
                    seen[path] = part.name
        for path in sorted(mine - set(seen)):
            problems.append(f"{path} belongs to {cell} but no leaf draws it")
        for path in sorted(set(seen) - mine):
            if path in by_path:
                problems.append(f"{path} is drawn in {cell}_{seen[path]} but belongs to another cell")
    if problems:
        raise BlockError("; ".join(problems))
    return placed


# leaves

def leaf_table(cell, part, devices, sizing=SIZING):
    """The spec table of one leaf, as the wurlay drawers read it. A MOS leaf takes its W and L from the
    sizing and names each device's size, because the cascodes take their finger counts from the
    mirror's devices and not from their own size."""
    found = {letter: devices[path] for letter, path in part.devices.items()}
    models = {device.model for device in found.values()}
    if len(models) != 1:
        raise BlockError(f"{cell}_{part.name}: devices of more than one kind")
    model = models.pop()
    if part.mim != (model == MIM):
        raise BlockError(f"{cell}_{part.name}: listed as {'capacitors' if part.mim else 'transistors'}, "
                         f"but holds {model}")
    counts = {letter: part.pattern.count(letter) for letter in found}
    if model == MIM:
        bottoms = {device.nets[1] for device in found.values()}
        sizes = {device.size for device in found.values()}
        if len(bottoms) != 1 or len(sizes) != 1:
            raise BlockError(f"{cell}_{part.name}: capacitors of one array share their bottom plate and unit")
        table = {"device": "cap_mim_m3_1", "sizing": str(sizing), "size": sizes.pop(), "pattern": part.pattern,
                 "dummy_ring": True, "bottom": bottoms.pop(), "met2_pins": True,
                 "capacitors": {letter: {"name": device.name, "top": device.nets[0], "count": "units"}
                                for letter, device in found.items()}}
    else:
        bulks = {device.nets[3] for device in found.values()}
        if len(bulks) != 1:
            raise BlockError(f"{cell}_{part.name}: devices on more than one bulk")
        bulk = bulks.pop()
        polarity = "n" if model == NFET else "p"
        sizes = {device.size for device in found.values()}
        entries = tomllib.loads((ROOT / sizing).read_text())["device"]
        shapes = {(entries[size]["w"], entries[size]["l"]) for size in sizes}
        if len(shapes) != 1:
            raise BlockError(f"{cell}_{part.name}: devices of more than one W and L")
        w, l = shapes.pop()
        table = {"device": f"{polarity}fet_g5v0d10v5", "w": w, "l": l, "pattern": part.pattern,
                 "ring": {"kind": "ptap" if polarity == "n" else "ntap", "net": bulk}, "bulk_pins": True,
                 "device_map": {letter: {"name": device.name, "size": device.size, "drain": device.nets[0],
                                         "gate": device.nets[1], "source": device.nets[2]}
                                for letter, device in found.items()}}
    if part.paired:
        first, second = found["A"].nets, found["B"].nets
        table["pairs"] = [[first[index], second[index]] for index in (0, 1)
                          if first[index] != second[index] and bulk not in (first[index], second[index])]
    elif part.pairs:
        table["pairs"] = [list(pair) for pair in part.pairs]
    if len(set(counts.values())) > 1:
        table["ratio"] = counts
    return {"name": f"{cell}_{part.name}", **table}


def leaf_tables(sizing=SIZING, template=TEMPLATE):
    """Every leaf of every block, by name."""
    devices = {device.path: device for device in flatten(Path(template).read_text())}
    return {f"{cell}_{part.name}": leaf_table(cell, part, devices, sizing)
            for cell, block in BLOCKS.items() for part in block.leaves}

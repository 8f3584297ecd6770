# Floorplan checker

import argparse
import os
import re
import shlex
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1 text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2 text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
REQUIRED = ("Activ", "Cont", "Metal1", "Metal1 text", "pSD", "NWell", "prBoundary")
LIMIT_NAMES = ("bs_max_n", "bs_max_p", "drain_space_min", "ring_width_min")

# Template edges in nm, from doc/template.md
CELL_HEIGHT = 5460
# Each band is read between its two ring bands, from the top of the lower
# band's diffusion to the bottom of the upper one's
WINDOWS = {"n": (180, 1710), "p": (3360, 5250)}
RING_SEEDS = {"n": 0, "p": CELL_HEIGHT}

SUPPLY = {"n": "VSS", "p": "VDD"}
TAP_NAME = {"n": "ptap", "p": "ntap"}
BS_LIMIT = {"n": "bs_max_n", "p": "bs_max_p"}
BAND_NAME = {"n": "NMOS", "p": "PMOS"}
MARGIN = 1000

TOKEN = re.compile(r"([BSDG]):([^:\s{}]+)(?::(\d+))?")
STRIP = re.compile(r"strip\s+(\S+)\s+\{([^{}]*)\}")
LIMIT = re.compile(r"([a-z][a-z0-9_]*)\s+(-?\d+)")

INVARIANTS = (
    (1, "every source within the BS limit of a tap"),
    (2, "no strip starts or ends on D"),
    (3, "closed rings no narrower than ring_width_min"),
    (4, "read-back string equals the declared one"),
    (5, "same-node drains at least drain_space_min apart"),
)


class InputError(Exception):
    pass


class Token:
    def __init__(self, kind, net=None, x1=0, x2=0):
        self.kind = kind
        self.net = net
        self.x1 = x1
        self.x2 = x2
        self.cluster = None
        self.label = ""
        self.readable = True


def gap(a, b):
    if a.x2 <= b.x1:
        return b.x1 - a.x2
    if b.x2 <= a.x1:
        return a.x1 - b.x2
    return 0


# ---------------------------------------------------------------- inputs

def read_limits(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: limits file is missing")
    limits = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            match = LIMIT.fullmatch(text)
            if not match:
                raise InputError(f"{path}:{number}: expected 'name value' in integer nm, got '{text}'")
            name, value = match.group(1), int(match.group(2))
            if name in limits:
                raise InputError(f"{path}:{number}: limit {name} is given twice")
            if value <= 0 or value % 5 != 0:
                raise InputError(f"{path}:{number}: {name} {value} is not a positive value "
                                 f"on the 5 nm grid")
            limits[name] = value
    for name in LIMIT_NAMES:
        if name not in limits:
            raise InputError(f"{path}: limit {name} is missing")
    return limits


def read_description(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: description is missing")
    strips = {}
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().split("\n")
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("strip"):
            continue
        where = f"{path}:{number}"
        match = STRIP.fullmatch(text)
        if not match or match.group(1) not in ("n", "p"):
            raise InputError(f"{where}: expected 'strip n|p {{TOKENS}}'")
        band, body = match.group(1), match.group(2)
        if band in strips:
            raise InputError(f"{where}: a second strip in the {band} band, "
                             f"the checker reads one strip per band")
        tokens = []
        for item in body.split():
            token = TOKEN.fullmatch(item)
            if not token:
                raise InputError(f"{where}: token '{item}' is not KIND:NET or KIND:NET:NUMBER")
            tokens.append(Token(token.group(1), token.group(2)))
        if not tokens:
            raise InputError(f"{where}: strip has no tokens")
        strips[band] = tokens
    return strips


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: GDS is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")

    # Insist on 1 nm database units, so coordinates are integer nm
    if round(layout.dbu * 1000000) != 1000:
        raise InputError(f"{path}: database unit is {layout.dbu} um, not 1 nm")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if cell_name is not None and top.name != cell_name:
        raise InputError(f"{path}: top cell is {top.name}, not {cell_name}")

    indexes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None and top.begin_shapes_rec(index).at_end():
            index = None
        indexes[name] = index
    for name in REQUIRED:
        if indexes[name] is None:
            layer, datatype = LAYERS[name]
            raise InputError(f"{path}: no {name} shapes on layer {layer}/{datatype}")
    return layout, top, indexes


# ---------------------------------------------------------------- layout

class Cell:
    def __init__(self, path, cell_name, need_poly):
        self.path = path
        self.layout, self.top, self.indexes = read_layout(path, cell_name)
        self.name = self.top.name
        if need_poly and self.indexes["GatPoly"] is None:
            layer, datatype = LAYERS["GatPoly"]
            raise InputError(f"{path}: the description declares gates, "
                             f"but there is no GatPoly on {layer}/{datatype}")

        # Check the outline against the template
        outline = self.flat("prBoundary").merged()
        if outline.count() != 1 or not outline[0].is_box():
            raise InputError(f"{path}: prBoundary is not one rectangle")
        box = outline.bbox()
        if box.left != 0 or box.bottom != 0 or box.height() != CELL_HEIGHT:
            raise InputError(f"{path}: outline {box} is not 0,0 to W,{CELL_HEIGHT} of the template")
        self.width = box.width()
        self.outer = box.enlarged(MARGIN, MARGIN)

        # Derive taps and device diffusions
        activ = self.flat("Activ")
        psd = self.flat("pSD")
        nwell = self.flat("NWell")
        poly = self.flat("GatPoly")
        self.cont = self.flat("Cont")
        self.tap = {"n": (activ & psd) - nwell, "p": (activ & nwell) - psd}
        self.device = {"n": activ - psd - nwell, "p": activ & psd & nwell}
        self.poly = poly
        self.labels = set()
        for name in ("Metal1 text", "Metal2 text"):
            if self.indexes[name] is not None:
                texts = db.Texts(self.top.begin_shapes_rec(self.indexes[name]))
                self.labels.update(text.string for text in texts.each())
        self.extract()

    def flat(self, name):
        index = self.indexes[name]
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        def layer(name):
            index = self.indexes[name]
            if index is None:
                return l2n.make_layer(name)
            if name.endswith("text"):
                return l2n.make_text_layer(index, name)
            return l2n.make_layer(index, name)

        activ = layer("Activ")
        poly = layer("GatPoly")
        psd = layer("pSD")
        nwell = layer("NWell")
        cont = layer("Cont")
        metal1 = layer("Metal1")
        via1 = layer("Via1")
        metal2 = layer("Metal2")
        metal1_text = layer("Metal1 text")
        metal2_text = layer("Metal2 text")

        # Cut sources and drains apart at the gates
        self.deep = {
            "ptap": (activ & psd) - nwell,
            "ntap": (activ & nwell) - psd,
            "nsd": activ - psd - nwell - poly,
            "psd": (activ & psd & nwell) - poly,
            "poly": poly,
            "cont": cont,
        }
        for name in ("ptap", "ntap", "nsd", "psd"):
            l2n.register(self.deep[name], name)
        conductors = [self.deep[name] for name in ("ptap", "ntap", "nsd", "psd")] + [poly]
        for conductor in conductors + [cont, metal1, via1, metal2]:
            l2n.connect(conductor)
        for conductor in conductors:
            l2n.connect(conductor, cont)
        l2n.connect(cont, metal1)
        l2n.connect(metal1, via1)
        l2n.connect(via1, metal2)
        l2n.connect(metal1, metal1_text)
        l2n.connect(metal2, metal2_text)
        l2n.extract_netlist()
        self.l2n = l2n

    # Probe the net under a polygon at the centre of one of its rectangles,
    # because the centre of a bent polygon can lie outside it
    def probe(self, layer, polygon):
        piece = polygon.decompose_trapezoids()[0].bbox()
        net = self.l2n.probe_net(self.deep[layer], piece.center())
        if net is None:
            raise InputError(f"{self.path}: no net found on {layer} at {piece.center()}")
        return net

    def name_token(self, token, net):
        token.cluster = net.cluster_id
        token.label = net.name

    def window(self, band):
        low, high = WINDOWS[band]
        return db.Region(db.Box(self.outer.left, low, self.outer.right, high))

    # Read the tokens of one band from left to right
    def read_band(self, band):
        window = self.window(band)
        tokens = []

        # Take taps with a cut in the band as B, and cutless ones on a cell side as ring
        cuts = self.cont.inside(window)
        for polygon in (self.tap[band] & window).merged().each():
            piece = db.Region(polygon)
            box = polygon.bbox()
            held = cuts.overlapping(piece)
            on_side = box.left <= 0 <= box.right or box.left <= self.width <= box.right
            if held.is_empty() and on_side:
                continue
            token = Token("B", x1=box.left, x2=box.right)
            if held.is_empty():
                token.readable = False
                token.label = "?"
            else:
                cut = held[0]
                self.name_token(token, self.probe("cont", cut))
            tokens.append(token)

        # Add the gates and the diffusions between them
        device = self.device[band] & window
        layer = "nsd" if band == "n" else "psd"
        for polygon in (self.poly & device).merged().each():
            box = polygon.bbox()
            token = Token("G", x1=box.left, x2=box.right)
            self.name_token(token, self.probe("poly", polygon))
            tokens.append(token)
        for polygon in (device - self.poly).merged().each():
            box = polygon.bbox()
            net = self.probe(layer, polygon)
            kind = "S" if net.name in ("VDD", "VSS") else "D"
            token = Token(kind, x1=box.left, x2=box.right)
            self.name_token(token, net)
            tokens.append(token)
        tokens.sort(key=lambda token: (token.x1, token.x2))

        overlaps = []
        for index in range(1, len(tokens)):
            if tokens[index].x1 < tokens[index - 1].x2:
                overlaps.append(f"tokens {index - 1} and {index} overlap along x")
        gates = sum(1 for token in tokens if token.kind == "G")
        return tokens, overlaps, gates

    # Measure the ring that joins the band under the rail
    def read_ring(self, band, limit):
        seed = RING_SEEDS[band]
        rail = db.Region(db.Box(0, seed - 1, self.width, seed + 1))
        ring = self.tap[band].merged().interacting(rail)
        result = {"present": not ring.is_empty(), "width": None, "where": "", "closed": False}
        if ring.is_empty():
            return result

        # Find the least width with a check limit past any ring dimension
        pairs = ring.width_check(self.outer.height() + self.outer.width())
        least = None
        for pair in pairs.each():
            distance = pair.distance()
            if least is None or distance < least[0]:
                least = (distance, pair.bbox().center())
        if least is None:
            raise InputError(f"{self.path}: the width check gave no value for the {TAP_NAME[band]} ring")
        result["width"] = least[0]
        result["where"] = f"x {least[1].x}, y {least[1].y}"
        result["narrow"] = ring.width_check(limit).count()

        # Call the ring closed when what the band holds sits in a hole of it
        low, high = WINDOWS[band]
        inside = (db.Region(db.Box(0, low, self.width, high)) - ring) + self.device[band]
        complement = db.Region(self.outer) - ring
        closed = True
        for polygon in complement.merged().each():
            if db.Region(polygon).interacting(inside).is_empty():
                continue
            box = polygon.bbox()
            if (box.left <= self.outer.left or box.right >= self.outer.right
                    or box.bottom <= self.outer.bottom or box.top >= self.outer.top):
                closed = False
        result["closed"] = closed
        return result


# ---------------------------------------------------------------- checks

def kinds(tokens):
    return " ".join(token.kind for token in tokens)


# Compare the strings (invariant 4), kinds first, then one declared net to one read net and back
def compare_strings(strips, read, labels, failures):
    aligned = {}
    forward = {}
    backward = {}
    for band in ("n", "p"):
        mine = strips.get(band, [])
        theirs = read[band]
        aligned[band] = kinds(mine) == kinds(theirs)
        if not aligned[band]:
            failures.append(f"{band} band: declared '{kinds(mine) or 'no strip'}', "
                            f"read '{kinds(theirs) or 'nothing'}'")
            continue
        for index, (want, got) in enumerate(zip(mine, theirs)):
            where = f"{band} band {got.kind} {index}"
            if not got.readable:
                failures.append(f"{where}: tap without a contact, its net cannot be read")
                continue
            if got.label and got.label != want.net:
                failures.append(f"{where}: declared {want.net}, read {got.label}")
                continue

            # Require supplies and ports to carry their own label
            if not got.label and (want.net in SUPPLY.values() or want.net in labels):
                failures.append(f"{where}: declared {want.net}, read an unlabelled net")
                continue
            if forward.setdefault(want.net, got.cluster) != got.cluster:
                failures.append(f"{where}: {want.net} is read on more than one net")
            elif backward.setdefault(got.cluster, want.net) != want.net:
                failures.append(f"{where}: {want.net} and {backward[got.cluster]} are read on one net")
    return aligned, forward, backward


# Name read nets by label, else by the declared net of a one-to-one pair,
# else as #1, #2 and so on
def read_names(read, forward, backward):
    names = {}
    numbered = set()
    for band in ("n", "p"):
        for token in read[band]:
            if token.label or token.cluster in names:
                continue
            owner = backward.get(token.cluster)
            if owner is not None and forward.get(owner) == token.cluster:
                names[token.cluster] = owner
            else:
                names[token.cluster] = f"#{len(numbered) + 1}"
                numbered.add(token.cluster)
    return names, numbered


# Measure each source to its nearest tap with a contact (invariant 1)
def check_sources(band, tokens, limit, failures):
    taps = [index for index, token in enumerate(tokens) if token.kind == "B" and token.readable]
    distances = []
    for index, token in enumerate(tokens):
        if token.kind != "S":
            continue
        if not taps:
            failures.append(f"{band} band: S {index} has no tap in its strip")
            continue
        distance, tap = min((gap(token, tokens[tap]), tap) for tap in taps)
        distances.append((distance, index, tap))
        if distance > limit:
            failures.append(f"{band} band: S {index} lies {distance} nm from B {tap}, "
                            f"over {BS_LIMIT[band]} {limit} nm")
    if not distances:
        return "no source", "no source"
    least = min(distances, key=lambda item: (item[0], item[1]))
    greatest = max(distances, key=lambda item: (item[0], -item[1]))
    return tuple(f"{value} nm (S {source} to B {tap})" for value, source, tap in (least, greatest))


# Check the strip ends of both strings (invariant 2)
def check_ends(band, declared, read, failures):
    for label, tokens in (("declared", declared), ("read", read)):
        if tokens and "D" in (tokens[0].kind, tokens[-1].kind):
            failures.append(f"{band} band: the {label} strip starts or ends on D")


# Check same-node drain spacing (invariant 5), taking two drains as one node
# when either the layout or the description joins them
def check_drains(band, tokens, declared, name_of, limit, failures):
    groups = {}
    for index, token in enumerate(tokens):
        if token.kind != "D":
            continue
        names = [name_of(token)]
        if declared is not None and declared[index].net not in names:
            names.append(declared[index].net)
        for name in names:
            groups.setdefault(name, []).append((index, token))

    # List nets in the order of their first drain along the strip
    entries = []
    for name, members in groups.items():
        if len(members) < 2:
            entries.append(f"{name}: one drain")
            continue
        spacing, first, second = min((gap(a, b), i, j) for position, (i, a) in enumerate(members)
                                     for j, b in members[position + 1:])
        entries.append(f"{name}: {spacing} nm (D {first} and D {second})")
        if spacing < limit:
            failures.append(f"{band} band: {name} drains D {first} and D {second} are {spacing} nm "
                            f"apart, under drain_space_min {limit} nm")
    return "; ".join(entries) if entries else "none"


# Check both rings (invariant 3)
def check_rings(cell, limit, failures):
    rings = {}
    for band in ("n", "p"):
        ring = cell.read_ring(band, limit)
        name = TAP_NAME[band]
        rings[name] = ring
        if not ring["present"]:
            failures.append(f"no {name} diffusion under the {SUPPLY[band]} rail")
            continue
        if ring["width"] < limit:
            failures.append(f"{name} ring is {ring['width']} nm wide at {ring['where']}, "
                            f"under ring_width_min {limit} nm")
        elif ring["narrow"]:
            failures.append(f"{name} ring has {ring['narrow']} places under ring_width_min")
        if not ring["closed"]:
            failures.append(f"{name} ring is open around the {BAND_NAME[band]} band")
    return rings


def check_cell(cell, strips, description, limits):
    failures = {number: [] for number, _ in INVARIANTS}

    # Read both bands
    read = {}
    for band in ("n", "p"):
        tokens, overlaps, gates = cell.read_band(band)
        if gates and band not in strips:
            raise InputError(f"{description}: no parseable strip for the {band} band, "
                             f"where {cell.path} holds {gates} gates")
        read[band] = tokens
        for overlap in overlaps:
            failures[4].append(f"{band} band: {overlap}, so it is not one strip")

    aligned, forward, backward = compare_strings(strips, read, cell.labels, failures[4])
    names, numbered = read_names(read, forward, backward)

    def name_of(token):
        return token.label if token.label else names[token.cluster]

    bands = {}
    for band in ("n", "p"):
        mine = strips.get(band, [])
        theirs = read[band]
        row = {"declared": " ".join(f"{token.kind}:{token.net}" for token in mine) or "no strip"}
        text = " ".join(f"{token.kind}:{name_of(token)}" for token in theirs) or "nothing"
        unlabelled = sorted({name_of(token) for token in theirs if token.cluster in numbered})
        if unlabelled:
            text += " (" + ", ".join(f"{name} unlabelled" for name in unlabelled) + ")"
        row["read"] = text
        row["least_bs"], row["greatest_bs"] = check_sources(
            band, theirs, limits[BS_LIMIT[band]], failures[1])
        check_ends(band, mine, theirs, failures[2])
        row["drains"] = check_drains(band, theirs, mine if aligned[band] else None, name_of,
                                     limits["drain_space_min"], failures[5])
        bands[band] = row

    rings = check_rings(cell, limits["ring_width_min"], failures[3])
    return {
        "bands": bands,
        "rings": rings,
        "details": failures,
        "verdicts": {number: "fail" if failures[number] else "pass" for number, _ in INVARIANTS},
        "passed": not any(failures.values()),
    }


# ---------------------------------------------------------------- report

def cell_text(value):
    return str(value).replace("|", "\\|")


def report_cell(name, gds, description, result):
    lines = [f"## {name}", "", f"Layout `{gds}`, description `{description}`.", ""]
    lines.append("| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |")
    lines.append("|---|---|---|---|---|---|")
    for band in ("n", "p"):
        row = result["bands"][band]
        cells = [BAND_NAME[band], row["declared"], row["read"],
                 row["least_bs"], row["greatest_bs"], row["drains"]]
        lines.append("| " + " | ".join(cell_text(value) for value in cells) + " |")
    lines += ["", "| Ring | Least diffusion width | Closed |", "|---|---|---|"]
    for ring_name, ring in result["rings"].items():
        if ring["present"]:
            width = f"{ring['width']} nm at {ring['where']}"
            closed = "yes" if ring["closed"] else "no"
        else:
            width, closed = "no ring", "no"
        lines.append(f"| {ring_name} | {width} | {closed} |")
    lines += ["", "| Invariant | Verdict | Findings |", "|---|---|---|"]
    for number, title in INVARIANTS:
        findings = "; ".join(result["details"][number])
        lines.append(f"| {number} {title} | {result['verdicts'][number]} | {cell_text(findings)} |")
    lines += ["", f"Verdict: {'pass' if result['passed'] else 'fail'}", ""]
    return lines


def write_report(path, command, limits, sections, passed, failed):
    lines = [
        "# Floorplan check",
        "",
        "This file is written by check/floorplan.py. Do not edit it, run the command again:",
        "",
        f"    {command}",
        "",
        "Token numbers count from 0 along the string read back, as the points of a description do. "
        "BS is the distance along the strip from a source to its nearest tap with a contact, "
        "and invariant 1 is judged on the greatest.",
        "",
        "| Limit | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {limits[name]} nm |" for name in LIMIT_NAMES]
    lines += ["", f"{passed} cells pass, {failed} fail.", ""]
    for section in sections:
        lines += section
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    temporary = path + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))
    os.replace(temporary, path)


# ---------------------------------------------------------------- main

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="check/floorplan.py",
        description="Check the floorplan invariants of ringed cohard cells. "
                    "CELL reads build/gds/CELL.gds and cells/CELL/CELL.tcl under the current folder.")
    parser.add_argument("--limits", required=True, help="output of tclsh layout/rules.tcl")
    parser.add_argument("--report", required=True, help="Markdown report to write")
    parser.add_argument("--gds", help="one cell's GDS, with --description")
    parser.add_argument("--description", help="one cell's description, with --gds")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    explicit = arguments.gds is not None or arguments.description is not None
    if explicit and (arguments.gds is None or arguments.description is None):
        parser.error("--gds and --description go together")
    if explicit and arguments.cells:
        parser.error("give either CELL names or --gds and --description, not both")
    if not explicit and not arguments.cells:
        parser.error("no cell given")
    return arguments


# Remove a half-written or stale report, so a stopped run leaves no verdict behind
def discard(path):
    for name in (path + ".tmp", path):
        if os.path.exists(name):
            os.remove(name)


def main(argv):
    arguments = parse_arguments(argv)
    command = " ".join(shlex.quote(word) for word in ["check/floorplan.py"] + argv)
    if arguments.gds is not None:
        jobs = [(None, arguments.gds, arguments.description)]
    else:
        jobs = [(name, os.path.join("build", "gds", f"{name}.gds"),
                 os.path.join("cells", name, f"{name}.tcl")) for name in arguments.cells]

    current = arguments.limits
    try:
        limits = read_limits(arguments.limits)
        sections = []
        passed = failed = 0
        for name, gds, description in jobs:
            current = description
            strips = read_description(description)
            current = gds
            need_poly = any(token.kind == "G" for tokens in strips.values() for token in tokens)
            cell = Cell(gds, name, need_poly)
            result = check_cell(cell, strips, description, limits)
            sections.append(report_cell(cell.name, gds, description, result))
            if result["passed"]:
                passed += 1
                print(f"floorplan: {cell.name} pass", flush=True)
            else:
                failed += 1
                broken = ", ".join(str(number) for number, _ in INVARIANTS
                                   if result["verdicts"][number] == "fail")
                word = "invariant" if "," not in broken else "invariants"
                print(f"floorplan: {cell.name} FAIL ({word} {broken})", flush=True)
        write_report(arguments.report, command, limits, sections, passed, failed)
        print(f"floorplan: {passed} passed, {failed} failed, report {arguments.report}", flush=True)
    except InputError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        discard(arguments.report)
        return 2
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else ""
        print(f"floorplan: error: {current}: {type(error).__name__}: {message}", file=sys.stderr)
        discard(arguments.report)
        return 2
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

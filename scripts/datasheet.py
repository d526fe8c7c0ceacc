#!/usr/bin/env python3
import argparse
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners  # noqa: E402
from rxlane.bench import LANE_SUPPLIES  # noqa: E402


def load_script(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wire2x = load_script("wire2x_report", ROOT / "scripts" / "wire2x_report.py")

BUILD = ROOT / "build" / "signoff" / "rxlane"
CONFIGS = (ROOT / "signoff" / "rxlane.limits.toml", ROOT / "signoff" / "rxlane.toml")
DESCRIPTIONS = ROOT / "doc" / "datasheet" / "descriptions.toml"
TRAINING = ROOT / "doc" / "datasheet" / "training.md"
PLOTS = ROOT / "doc" / "plots"
LINE_RATE = 12e9

SOURCES = {"lane16": "transistors", "dfe16": "transistors", "lane5": "transistors",
           "lane14": "transistors",
           "ctle": "transistors", "delay": "transistors", "slicer": "transistors",
           "pi": "transistors", "lane_op": "transistors", "model": "model",
           "logic": "logic on the model", "flow": "flow"}

# file under doc/plots, what it shows, the command that makes it
PLOT_LIST = (
    ("channel_loss.png", "SDD21 of both channels, scikit-rf model and ngspice macromodel",
     "channel/plot.py"),
    ("eye_lane16_tt.png", "Summer eyes of lane16 at tt, trained codes, transistors",
     "benches/plot_eye.py"),
    ("eye_lane16_ss.png", "Summer eyes of lane16 at ss, trained codes, transistors",
     "benches/plot_eye.py"),
    ("eye_lane16_ff.png", "Summer eyes of lane16 at ff, trained codes, transistors",
     "benches/plot_eye.py"),
    ("bathtub_ss_long.png", "Bathtub at ss, 16 dB channel, model", "model/plots.py"),
    ("training_trace_tt_long.png", "Training from reset at tt, 16 dB channel, logic on the model",
     "model/plots.py"),
    ("pi_inl_ss.png", "Interpolator phase error against code at ss, transistors",
     "benches/plot_inl.py"),
)
FLOW_PLOT = "flow_routed.png"


class DatasheetError(RuntimeError):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {what} at {path}")
    return path.read_text()


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable {what} ({error})") from None


def number_text(value):
    if not math.isfinite(value):
        raise DatasheetError(f"a figure of {value} can't be printed")
    return f"{value:.6g}"


# SPECIFICATION

def spec_rows(paths=CONFIGS):
    """Every [[spec]] row of the limits file and the configuration, in file order."""
    rows = []
    for path in paths:
        for entry in read_toml(path, "configuration").get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
            rows.append(entry)
    names = [row["name"] for row in rows]
    doubled = {name for name in names if names.count(name) > 1}
    if doubled:
        raise DatasheetError(f"rows named twice: {', '.join(sorted(doubled))}")
    return rows


def read_report(path):
    """(verdict, items by row name, stretch notes by row name) of signoff's report.json."""
    try:
        report = json.loads(read_text(path, "signoff report"))
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        for item in items.values():
            if item["status"] not in ("pass", "fail", "error"):
                raise DatasheetError(f"{path}: row {item['name']} has status {item['status']!r}")
        notes = {}
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                notes[match[1]] = match[2]
        return report["verdict"], items, notes
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable signoff report ({error})") from None


def read_values(path):
    try:
        return wire2x.read_values(path)
    except wire2x.ReportError as error:
        raise DatasheetError(str(error)) from None


def margin(row, value):
    """Distance inside the limit in the row's unit, negative outside; the nearer
    side where the row has both limits, None where it has none."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g}{unit}" if row["min"] == row["max"] else \
            f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def source_of(row):
    bench = row["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def pending_keys(lines):
    return [line.split(None, 1)[0] for line in lines if line.strip()]


def row_pending(row, keys):
    name = row["name"]
    return any(key.split(":")[-1] == name or key.endswith(f"_{name}") for key in keys)


def judge_row(row, values, items, stretch_notes, keys):
    """(worst corner and value, every corner and value, status) of one row; None for
    the first two where the run has no value."""
    name = row["name"]
    found = [(where, value) for (row_name, where), (value, _) in values.items() if row_name == name]
    item = items.get(name)
    if row.get("stretch"):
        if not found:
            if not row_pending(row, keys):
                raise DatasheetError(f"stretch row {name} has no value in the run and is not pending")
            return None, None, "pending, not run"
        status = {"met": "stretch, met", "missed": "stretch, missed"}.get(stretch_notes.get(name))
        if status is None:
            if "min" not in row and "max" not in row:
                status = "stretch, reported"
            else:
                worst_margin = min(margin(row, value) for _, value in found)
                status = "stretch, met" if worst_margin >= 0 else "stretch, missed"
    else:
        if item is None:
            raise DatasheetError(f"row {name} is not in the report")
        if "pending" in item:
            status = "pending"
        elif item["status"] == "pass":
            status = "pass"
        else:
            status = "miss"
        if not found:
            if status == "pass":
                raise DatasheetError(f"row {name} passed with no value in the spec values")
            return None, None, status + (", not run" if status == "pending" else
                                         f", no value: {item['text'].replace('|', '/')}")
    where, value = min(found, key=lambda pair: margin(row, pair[1])
                       if margin(row, pair[1]) is not None else -pair[1])
    return (where, value), found, status


def spec_table(rows, values, items, stretch_notes, keys):
    lines = ["| Row | Figure | Limit | Worst | Corner | Margin | Every corner | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        worst, found, status = judge_row(row, values, items, stretch_notes, keys)
        unit = row.get("unit", "")
        if worst is None:
            corners = ", ".join(row.get("corners", ["every corner"]))
            cells = ["not run", corners, "not run", "not run"]
        else:
            where, value = worst
            distance = margin(row, value)
            every = ", ".join(f"{place} {number_text(figure)}" for place, figure in sorted(found))
            cells = [f"{number_text(value)} {unit}".strip(), where,
                     "no limit" if distance is None else f"{distance:+.4g}", every]
        lines.append(f"| {row['name']} | `{row['figure']}` | {limit_text(row)} | "
                     + " | ".join(cells) + f" | {source_of(row)} | {status} |")
    return "\n".join(lines)


# ENERGY

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed_figures(text, path):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] != "corner":
            try:
                value = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable figure line {line.strip()!r}") from None
            figures[match[1]] = value
    return figures


def flow_energy(spec_folder):
    """Lines on the logic's energy per bit from the flow bench's own log, or the
    reason there are none."""
    logs = sorted(Path(spec_folder).glob("flow/*/command.log"))
    if not logs:
        return ["The logic's energy per bit: not in this run, because the flow bench is not yet in "
                "signoff. The flow note gives the power of an own flow run."]
    figures = printed_figures(logs[0].read_text(errors="replace"), logs[0])
    lines = []
    for name, value in sorted(figures.items()):
        if name.endswith("pj_per_bit"):
            lines.append(f"- `flow.{name}`: {number_text(value)} pJ/bit (flow)")
        else:
            match = re.fullmatch(r"power_(\w+)_mw", name)
            if match:
                lines.append(f"- `flow.{name}`: {number_text(value)} mW, so "
                             f"{number_text(value * 1e-3 / LINE_RATE * 1e12)} pJ/bit at 12 Gb/s "
                             f"in the {match[1]} mode (flow)")
    if not lines:
        raise DatasheetError(f"{logs[0]}: the flow bench printed no power or energy figure")
    return ["The logic's energy per bit from the flow bench at tt:", ""] + lines


# the blocks behind each of rx_lane's supply groups (rxlane.bench.LANE_SUPPLIES)
GROUP_BLOCKS = {"frontend": ("front end", "rx_term, ctle_stage1, ctle_stage2, delay_buf"),
                "summers": ("summers", "both summers with their tap DACs"),
                "slicers": ("slicers", "the four slicers"),
                "clkin": ("clock input buffers", "the eight clk_inbuf"),
                "pi": ("interpolators", "both pi and both cml2cmos"),
                "deser": ("deserialisers", "the four deser4 and div4"),
                "bias": ("bias", "bias and the 20 uA reference")}


def energy_groups_table(spec_folder, lane_energy):
    """Each supply group's energy per bit from lane16's own meters at tt."""
    log = Path(spec_folder) / "lane16" / "tt" / "command.log"
    figures = printed_figures(read_text(log, "lane16 log at tt"), log)
    if set(GROUP_BLOCKS) != set(LANE_SUPPLIES):
        raise DatasheetError("the datasheet's supply groups differ from rx_lane's")
    lines = ["| Group | Blocks | Energy (pJ/bit) | Share |", "|---|---|---|---|"]
    for key in LANE_SUPPLIES:
        group, blocks = GROUP_BLOCKS[key]
        name = f"energy_{key}_pj_per_bit"
        if name not in figures:
            raise DatasheetError(f"{log}: no {name}")
        energy = figures[name]
        lines.append(f"| {group} | {blocks} | {energy:.4f} | {100 * energy / lane_energy:.1f}% |")
    return "\n".join(lines)


def energy_section(values, spec_folder):
    try:
        value, unit = values[("energy", "tt")]
    except KeyError:
        raise DatasheetError("the run has no value of the energy row at tt") from None
    return "\n".join([
        f"The whole lane on transistors takes {number_text(value)} {unit} at tt (lane16, clock "
        "buffers included, the row `energy`). Each block group of `rx_lane` has its own supply "
        "port, which the lane bench meters apart over the same bits (transistors):", "",
        energy_groups_table(spec_folder, value), ""] + flow_energy(spec_folder))


# PINS AND REGISTERS

DECLARATION = re.compile(r"^\s*(input|output)\s+logic\s*((?:\[\s*\d+\s*:\s*\d+\s*\])*)\s*(\w+)",
                         re.MULTILINE)


def ranges_width(ranges):
    width = 1
    for high, low in re.findall(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", ranges):
        width *= abs(int(high) - int(low)) + 1
    return width


def module_ports(text, module):
    match = re.search(rf"\bmodule\s+{module}\b[^(]*\((.*?)\);", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"no module {module} in the RTL")
    ports = [(name, direction, ranges, ranges_width(ranges))
             for direction, ranges, name in DECLARATION.findall(match[1])]
    if not ports:
        raise DatasheetError(f"no port read from module {module}")
    return ports


def pins_table(text, descriptions):
    ports = module_ports(text, "rx_logic")
    names = {name for name, *_ in ports}
    unknown = sorted(set(descriptions) - names)
    missing = [name for name in names if name not in descriptions]
    if unknown or missing:
        raise DatasheetError("pin descriptions and rx_logic's ports differ: "
                             f"undescribed {', '.join(missing) or 'none'}, "
                             f"unknown {', '.join(unknown) or 'none'}")
    lines = ["| Pin | Direction | Width | Use |", "|---|---|---|---|"]
    for name, direction, _, width in ports:
        lines.append(f"| {name} | {'in' if direction == 'input' else 'out'} | {width} | "
                     f"{descriptions[name]} |")
    return "\n".join(lines)


def declared_widths(text):
    """Width of every logic declared in a module body, one or several names a line."""
    widths = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(?:input|output)?\s*logic\s*((?:\[[^\]]+\])*)\s*([^;=()]*)", line)
        if not match:
            continue
        names = re.sub(r"//.*", "", match[2])
        for name in re.findall(r"\b([A-Za-z_]\w*)\b", names):
            widths[name] = ranges_width(match[1])
    return widths


def inner_width(ranges):
    found = re.findall(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", ranges)
    if not found:
        return 1
    high, low = found[-1]
    return abs(int(high) - int(low)) + 1


def split_top(text):
    parts, depth, start = [], 0, 0
    for position, character in enumerate(text):
        depth += character in "([{"
        depth -= character in ")]}"
        if character == "," and depth == 0:
            parts.append(text[start:position].strip())
            start = position + 1
    parts.append(text[start:].strip())
    return [part for part in parts if part]


def fields(expression, ports, expansions):
    """(high, low, name) of the named fields of a read expression, from bit 15 down;
    the widths must add to the register's 16 bits where the expression is a
    concatenation."""
    expression = expression.strip()
    items = split_top(expression[1:-1]) if expression.startswith("{") else [expression]
    widths = {name: (ranges, width) for name, _, ranges, width in ports}
    parts = []
    for item in items:
        constant = re.fullmatch(r"(\d+)'[bdh][0-9a-fA-F_]+", item)
        indexed = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*(?::\s*(\d+))?\s*\]", item)
        cast = re.fullmatch(r"(\w+)\s*\[\s*2'\(.*\)\s*\]", item)
        if constant:
            parts.append((int(constant[1]), None))
        elif cast and cast[1] in widths:
            parts.append((inner_width(widths[cast[1]][0]), cast[1]))
        elif indexed and indexed[1] in widths:
            name, high, low = indexed[1], int(indexed[2]), indexed[3]
            if low is None:
                ranges = widths[name][0]
                width = inner_width(ranges) if ranges.count("[") > 1 else 1
                parts.append((width, f"{name}[{high}]"))
            else:
                parts.append((high - int(low) + 1, f"{name}[{high}:{low}]"))
        elif item in widths:
            parts.append((widths[item][1], item))
        else:
            raise DatasheetError(f"register read field {item!r} can't be read")
    total = sum(width for width, _ in parts)
    if total != 16 and (len(items) > 1 or total > 16):
        raise DatasheetError(f"register read {expression!r} is {total} bits, not 16")
    result, bit = [], total - 1
    for width, name in parts:
        if name is not None:
            expanded = expansions.get(name)
            if expanded and len(expanded) == width:
                for offset, sub in enumerate(expanded):
                    result.append((bit - offset, bit - offset, sub))
            else:
                result.append((bit, bit - width + 1, name))
        bit -= width
    return result


def field_text(parts):
    pieces = []
    for high, low, name in sorted(parts, key=lambda part: part[1]):
        pieces.append(f"{high if high == low else f'{high}:{low}'} {name}")
    return ", ".join(pieces)


def flag_expansion(sequencer):
    match = re.search(r"assign\s+flags\s*=\s*\{(.*?)\};", sequencer, re.DOTALL)
    if not match:
        raise DatasheetError("rx_seq assigns no flags")
    names = []
    for item in split_top(match[1]):
        item = item.strip()
        if re.fullmatch(r"\|\s*\w+", item):
            names.append(f"{item[1:].strip()} (any slicer)")
        elif re.fullmatch(r"\w+", item):
            names.append(item.removesuffix("_flag"))
        else:
            raise DatasheetError(f"rx_seq flag {item!r} can't be read")
    return {"flags": names}


def register_map(text, sequencer):
    """(name, address text, access, read fields, write fields) of each register."""
    ports = module_ports(text, "rx_regs")
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[5:0\]\s*(\w+)\s*=\s*6'h([0-9A-Fa-f]+)", text)}
    if not addresses:
        raise DatasheetError("no register address read from rx_regs")
    writes_part = re.search(r"//\s*WRITES(.*?)//\s*READS", text, re.DOTALL)
    reads_part = re.search(r"//\s*READS(.*?)endcase", text, re.DOTALL)
    if not writes_part or not reads_part:
        raise DatasheetError("rx_regs has no WRITES and READS sections")
    expansions = flag_expansion(sequencer)

    reads = {}
    for name, expression in re.findall(r"^\s*(\w+)\s*:\s*read_data\s*<=\s*(.*?);", reads_part[1],
                                       re.MULTILINE):
        if name not in addresses:
            raise DatasheetError(f"read of unknown register {name}")
        reads[name] = fields(expression, ports, expansions)
    ranged = re.search(r"address\s*>=\s*(\w+)\s*&&\s*address\s*<=\s*(\w+)\s*\)\s*\n\s*"
                       r"read_data\s*<=\s*(.*?);", reads_part[1])

    writes = {}
    for block in re.split(r"\n\s*(?=\w+\s*:)", writes_part[1]):
        head = re.match(r"\s*(\w+)\s*:", block)
        if not head or head[1] not in addresses:
            continue
        for target, expression in re.findall(r"(\w+)\s*<=\s*([^;]*write_data[^;]*);", block):
            bits = re.findall(r"write_data\[(\d+)(?::(\d+))?\]", expression)
            high, low = int(bits[-1][0]), int(bits[-1][1] or bits[-1][0])
            writes.setdefault(head[1], []).append((high, low, target))

    registers = []
    for name, address in sorted(addresses.items(), key=lambda pair: pair[1]):
        if ranged and name == ranged[2]:
            continue
        if ranged and name == ranged[1]:
            last = addresses[ranged[2]]
            stem = re.sub(r"_[A-Z]+$", "", name)
            read = fields(ranged[3], ports, expansions)
            registers.append((stem, f"0x{address:02X} to 0x{last:02X}", "rw",
                              [(high, low, re.sub(r"\[.*\]", "", field)) for high, low, field in read],
                              [(6, 0, "manual_threshold")]))
            continue
        if name not in reads:
            raise DatasheetError(f"register {name} has an address but no read")
        access = "rw" if name in writes else "r"
        registers.append((name, f"0x{address:02X}", access, reads[name], writes.get(name, [])))
    return registers


def registers_table(text, sequencer, descriptions):
    registers = register_map(text, sequencer)
    names = {register[0] for register in registers}
    unknown = sorted(set(descriptions) - names)
    missing = sorted(names - set(descriptions))
    if unknown or missing:
        raise DatasheetError("register descriptions and rx_regs differ: "
                             f"undescribed {', '.join(missing) or 'none'}, "
                             f"unknown {', '.join(unknown) or 'none'}")
    lines = ["| Address | Name | Access | Read bits | Written bits | Use |", "|---|---|---|---|---|---|"]
    for name, address, access, read, written in registers:
        lines.append(f"| {address} | {name} | {access} | {field_text(read) or 'none'} | "
                     f"{field_text(written) or 'none'} | {descriptions[name]} |")
    return "\n".join(lines)


def states(sequencer):
    match = re.search(r"typedef\s+enum\s+logic\s*\[3:0\]\s*\{(.*?)\}\s*state_t", sequencer, re.DOTALL)
    if not match:
        raise DatasheetError("rx_seq has no state_t")
    return [name.strip() for name in match[1].split(",") if name.strip()]


def training_section(template, sequencer):
    parameters = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", sequencer))
    for name, value in re.findall(r"parameter\s+logic\s*\[\d+:0\]\s*(\w+)\s*=\s*\d+'d(\d+)", sequencer):
        parameters[name] = value
    parameters["STATES"] = ", ".join(f"{code} {name}" for code, name in enumerate(states(sequencer)))

    def fill(match):
        if match[1] not in parameters:
            raise DatasheetError(f"the training section names {match[1]}, which rx_seq does not set")
        value = parameters[match[1]]
        return f"{int(value):,}" if value.isdigit() else value

    return re.sub(r"\{([A-Z_]+)\}", fill, template).strip()


# INCLUDED DOCUMENTS

def wire2x_section(values, paths=CONFIGS):
    rows = wire2x.rows_of(paths)
    pairs = [pair for pair in wire2x.PAIRS if pair[1] in rows]
    if not pairs:
        raise DatasheetError("the configuration has no doubled-wire-load rows")
    try:
        return wire2x.table(values, rows, pairs).strip()
    except wire2x.ReportError as error:
        raise DatasheetError(f"doubled-wire-load table: {error}") from None


def crossed_section(text):
    first, _, rest = text.partition("\n")
    if not first.startswith("Generated by") or "# Crossed corners" not in rest:
        raise DatasheetError("the crossed-corner table does not start as its generator writes it")
    body = re.sub(r"(?m)^# Crossed corners\n\n", "", rest.strip() + "\n", count=1)
    body = re.sub(r"(?m)^## ", "### ", body)
    return first.replace(". Do not edit by hand.", ".") + "\n\n" + body.strip()


def review_rows(text):
    """(ID, severity, covering text) of each row of the review's list-table."""
    match = re.search(r"\.\. list-table::.*?\n\n(.*)", text, re.DOTALL)
    if not match:
        raise DatasheetError("the design review has no list-table")
    rows, current = [], None
    for line in match[1].splitlines():
        if line.startswith("   * - "):
            current = [line[7:].strip()]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:].strip())
        elif line.startswith("       ") and current is not None:
            current[-1] += " " + line.strip()
        elif line.strip() and not line.startswith(" "):
            break
    if not rows or rows[0][:1] != ["ID"]:
        raise DatasheetError("the review table has no header row starting with ID")
    header, body = rows[0], rows[1:]
    for row in body:
        if len(row) != len(header):
            raise DatasheetError(f"review row {row[0]} has {len(row)} cells, not {len(header)}")
    column = {name: index for index, name in enumerate(header)}
    for needed in ("Severity", "Covering test or run"):
        if needed not in column:
            raise DatasheetError(f"the review table has no {needed} column")
    return [(row[0], row[column["Severity"]], row[column["Covering test or run"]]) for row in body]


def review_section(text, keys):
    names = {key.split(":")[-1] for key in keys} | set(keys)
    lines = ["| ID | Severity | Status | Covering test or run |", "|---|---|---|---|"]
    for identifier, severity, covering in review_rows(text):
        quoted = re.findall(r"``([\w:*]+)``", covering)
        open_items = [name for name in quoted if name in names]
        status = "open: " + ", ".join(f"`{name}`" for name in open_items) if open_items else "covered"
        covering = covering.replace("``", "`").replace("|", "/")
        lines.append(f"| {identifier} | {severity} | {status} | {covering} |")
    return "\n".join(lines)


def pending_section(lines):
    rows = ["| Key | Reason |", "|---|---|"]
    for line in lines:
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"pending line without a reason: {line!r}")
        rows.append(f"| `{key}` | {reason.strip().replace('|', '/')} |")
    return "\n".join(rows)


def plots_section(plots, document):
    lines = ["| Plot | Shows | Made by |", "|---|---|---|"]
    for name, what, generator in PLOT_LIST:
        if not (plots / name).is_file():
            raise DatasheetError(f"no plot {plots / name} (made by {generator})")
        lines.append(f"| [{name}]({relative(plots / name, document)}) | {what} | `{generator}` |")
    routed = plots / FLOW_PLOT
    if routed.is_file():
        lines.append(f"| [{FLOW_PLOT}]({relative(routed, document)}) | Routed logic from the flow | "
                     "the flow's plot target |")
    else:
        lines.append(f"| {FLOW_PLOT} | Routed logic from the flow | not made yet |")
    return "\n".join(lines)


def relative(path, document):
    return os.path.relpath(Path(path).resolve(), Path(document).resolve().parent)


# DOCUMENT

COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")
DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")


def render(run, report, spec_folder, out, root=ROOT, configs=CONFIGS, plots=PLOTS,
           descriptions_path=DESCRIPTIONS, training_path=TRAINING):
    if not COMMIT.search(run) or not DATE.search(run):
        raise DatasheetError(f"the run {run!r} must name its commit and its date (YYYY-MM-DD)")
    verdict, items, stretch_notes = read_report(report)
    values = read_values(Path(spec_folder) / "values.csv")
    rows = spec_rows(configs)
    pending_lines = read_text(root / "signoff" / "pending", "pending list").splitlines()
    keys = pending_keys(pending_lines)
    descriptions = read_toml(descriptions_path, "pin and register descriptions")
    for part in ("pins", "registers"):
        if part not in descriptions:
            raise DatasheetError(f"{descriptions_path} has no [{part}] table")
    sequencer = read_text(root / "rtl" / "rx_seq.sv", "sequencer RTL")

    sections = [
        "# rapidlock receiver lane, datasheet",
        f"Generated by `scripts/datasheet.py` from signoff's report of the {run} "
        f"(verdict {verdict}); regenerate, do not edit.",
        "The lane receives 12 Gb/s NRZ through a 5 dB or 16 dB channel on ASAP7 low-threshold "
        "FinFETs at 0.70 V (0.665 to 0.735 V, 0 to 85 °C). A two-stage CTLE and a half-rate "
        "one-tap DFE equalise the signal, two current-mode interpolators recover the clock from "
        "eight phases at 6 GHz, and four deserialisers hand 16 lines at 1.5 GHz to the logic, "
        "which trains the lane from reset.",
        "## Specification",
        "Each row is judged at every corner it names. Worst is the figure nearest its limit or "
        "farthest past it, and the margin is its distance inside the limit in the row's unit, "
        "negative outside. Pending rows stand on the open-item list below.",
        spec_table(rows, values, items, stretch_notes, keys),
        "## Energy per bit",
        energy_section(values, spec_folder),
        "## Pins",
        "Taken from the ports of `rtl/rx_logic.sv`, with the uses in "
        "`doc/datasheet/descriptions.toml`.",
        pins_table(read_text(root / "rtl" / "rx_logic.sv", "top-level RTL"), descriptions["pins"]),
        "## Registers",
        "Every register is 16 bits on clk_word. Addresses and bit fields are taken from "
        "`rtl/rx_regs.sv` and the status flags from `rtl/rx_seq.sv`; unlisted bits and "
        "addresses read 0.",
        registers_table(read_text(root / "rtl" / "rx_regs.sv", "register RTL"), sequencer,
                        descriptions["registers"]),
        "## Training",
        training_section(read_text(training_path, "training section"), sequencer),
        "## Doubled wire loads",
        "Each 0.15 fF wire load doubled at ss, from the same run's spec values. A margin here is "
        "the figure over its limit for a lower limit and the limit over the figure for an upper "
        "one, so above 1 is met.",
        wire2x_section(values, configs),
        "## Crossed corners",
        "The table below is `doc/crossed_corners.md` as committed. Benches run at a crossing "
        "after it was written stand in the crossed-corner note.",
        crossed_section(read_text(root / "doc" / "crossed_corners.md", "crossed-corner table")),
        "## Design review",
        "Status of each row of the design review. A row is open while a key that its covering "
        "test names stands on the pending list.",
        review_section(read_text(root / "doc" / "design_review.rst", "design review"), keys),
        "## Open items",
        pending_section(pending_lines),
        "## Plots",
        plots_section(Path(plots), out),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from signoff's report of one run")
    parser.add_argument("--run", required=True,
                        help="the run, with its commit and date, e.g. 'CI run of abc1234 on 2026-12-21'")
    parser.add_argument("--report", type=Path, default=BUILD / "report.json")
    parser.add_argument("--spec", type=Path, default=BUILD / "spec",
                        help="signoff's spec folder of the same run")
    parser.add_argument("--config", type=Path, nargs="+", default=list(CONFIGS),
                        help="files whose [[spec]] rows the datasheet lists")
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = render(args.run, args.report, args.spec, args.out, configs=args.config,
                      plots=args.plots)
    except (DatasheetError, OSError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Verilog models written from the library's descriptions, with path delays from a Liberty file."""

from ..characterise.liberty import LibertyError, read
from ..library import SUPPLIES


class TimingError(ValueError):
    pass


class Timing:
    """Each cell's path delays at the middle point of its tables, in ns, read from one Liberty library."""

    def __init__(self, paths, library):
        self.paths = paths
        self.library = library

    @classmethod
    def read(cls, path):
        try:
            lib = read(path)
        except LibertyError as error:
            raise TimingError(str(error)) from error
        paths = {}
        for cell in lib.get_groups("cell"):
            found = {}
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    key = (str(timing["related_pin"]).strip('"'), str(pin.args[0]).strip('"'))
                    entry = found.setdefault(key, {"senses": set()})
                    entry["senses"].add(str(timing["timing_sense"]))
                    for edge in ("rise", "fall"):
                        tables = timing.get_groups(f"cell_{edge}")
                        if tables:
                            value = middle(tables[0], path)
                            entry[edge] = max(entry.get(edge, value), value)
            paths[str(cell.args[0]).strip('"')] = found
        return cls(paths, path)

    def delays(self, name):
        if name not in self.paths or not self.paths[name]:
            raise TimingError(f"{self.library} has no timing of {name}; characterise it first")
        return self.paths[name]


def middle(table, path):
    values = table.get_array("values")
    rows, columns = values.shape
    if rows < 1 or columns < 1:
        raise TimingError(f"{path}: an empty {table.group_name} table")
    return float(values[rows // 2][columns // 2])


def specify(cell, timing):
    lines = ["    specify"]
    for (pin, output), entry in sorted(timing.delays(cell.name).items()):
        edges = [edge for edge in ("rise", "fall") if edge in entry]
        if not edges:
            raise TimingError(f"{cell.name}: {pin} to {output} has neither a rise nor a fall delay")
        senses = entry["senses"]
        arrow = {frozenset({"positive_unate"}): "+=>", frozenset({"negative_unate"}): "-=>"}.get(frozenset(senses), "=>")
        if len(edges) == 2:
            lines.append(f"        ({pin} {arrow} {output}) = ({entry['rise']:.3f}, {entry['fall']:.3f});")
        else:
            # a pin that moves the output one way only, as A0 falling drops Y1 of dl_and2_x1
            lines.append(f"        ({pin} {arrow} {output}) = {entry[edges[0]]:.3f};")
    lines.append("    endspecify")
    return lines


def model(cell, timing, source):
    signals = sorted(cell.inputs + cell.outputs)
    lines = [
        f"// {cell.name}: written by `python -m wisp_rail verilog` from wisp_rail/library.py, with path delays",
        f"// at the middle point of the tables of {source}; edit those, not this",
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {cell.name} (",
        "    " + ", ".join(signals),
        "`ifdef USE_POWER_PINS",
        "    , " + ", ".join(SUPPLIES),
        "`endif",
        ");",
    ]
    for name in cell.inputs:
        lines.append(f"    input {name};")
    for name in cell.outputs:
        lines.append(f"    output {name};")
    lines += ["`ifdef USE_POWER_PINS", "    inout " + ", ".join(SUPPLIES) + ";", "`endif", ""]
    if cell.about:
        lines.append(f"    // {cell.about}")
    for name in cell.outputs:
        if name in cell.set:
            lines += [
                f"    reg {name}_state;",
                f"    assign {name} = {name}_state;",
                "    always @* begin",
                f"        if ({cell.set[name]}) {name}_state = 1'b1;",
                f"        else if ({cell.reset[name]}) {name}_state = 1'b0;",
                "    end",
            ]
        else:
            lines.append(f"    assign {name} = {cell.function[name]};")
    lines += [""] + specify(cell, timing)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)

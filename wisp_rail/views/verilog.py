"""Verilog models written from the library's descriptions."""

from ..library import SUPPLIES


def model(cell):
    signals = sorted(cell.inputs + cell.outputs)
    lines = [
        f"// {cell.name}: written by `python -m wisp_rail verilog` from wisp_rail/library.py; edit that, not this",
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
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)

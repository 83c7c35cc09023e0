#!/usr/bin/env python3
# ==============================================================================
# vref_dc_deck.py  types out benches/vref_dc.sp
# ==============================================================================
"""The 16 code steps of the vref bench are regular, so they are typed out here."""
from pathlib import Path

HEAD = """\
* vref_dc.sp  vref block over the 16 trim codes, one mismatch draw
* typed out by benches/vref_dc_deck.py; edit the script, not this file

* picoampere nodes, as in the sign-off configuration
.option gmin=1e-17 abstol=1e-17 reltol=1e-4

* supply
vdd      vdd      0        {vdd}

* trim pins, static codes through 10 kOhm
"""

BODY = """
* block, hold capacitor and the error amplifier's input gate (~50 fF)
xdut     vdd      0        trim0    trim1    trim2    trim3    vref     vref
xcref    vref     0        cref
xgate    vdd      vref     vdd      vdd      sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save v(vdd) v(vref) v(xdut.vmid) v(xdut.pw) i(vdd)

* trim high level from the supply; each op opens a new plot, so values are
* carried between plots in variables
op
let supply = v(vdd)
set vhigh = $&supply
"""


def code_step(code, tag):
    lines = [f"", f"* code {code}"]
    for bit in range(4):
        level = "$vhigh" if (code >> bit) & 1 else "0"
        lines.append(f"alter vtrim{bit} dc = {level}")
    lines.append("op")
    lines.append(f"let vref_{tag} = v(vref)")
    lines.append(f"set vref_{tag} = $&vref_{tag}")
    lines.append(f"print vref_{tag}")
    return lines


def main():
    out = [HEAD.rstrip("\n")]
    for bit in range(4):
        out.append(f"vtrim{bit}   drive{bit}   0        0")
        out.append(f"rtrim{bit}   drive{bit}   trim{bit}    10k")
    out.append(BODY.rstrip("\n"))
    for code in range(16):
        out += code_step(code, f"c{code}")
        if code in (0, 15):
            out.append(f"let vmid_c{code} = v(xdut.vmid)")
            out.append(f"let pw_c{code} = v(xdut.pw)")
            out.append(f"let pw_margin_c{code}_mv = (v(xdut.vmid) - v(xdut.pw)) * 1e3")
            out.append(f"print vmid_c{code} pw_c{code} pw_margin_c{code}_mv")
        if code == 8:
            out.append("let vmid = v(xdut.vmid)")
            out.append("let ivref_na = -i(vdd) * 1e9")
            out.append("print vmid ivref_na")

    out.append("")
    out.append("* code 8 again: the draw must not have moved")
    out += code_step(8, "c8_again")[2:]
    for code in range(16):
        out.append(f"let vref_c{code} = $vref_c{code}")
    out.append("let vref_c8_drift_mv = (vref_c8_again - vref_c8) * 1e3")
    out.append("print vref_c8_drift_mv")

    out.append("")
    out.append("* range and largest step")
    out.append("let vref_range_mv = (vref_c15 - vref_c0) * 1e3")
    steps = [f"vref_c{c + 1} - vref_c{c}" for c in range(15)]
    out.append("let step_min = " + steps[0])
    out.append("let step_max = " + steps[0])
    for s in steps[1:]:
        out.append(f"if ({s}) < step_min")
        out.append(f"  let step_min = {s}")
        out.append("end")
        out.append(f"if ({s}) > step_max")
        out.append(f"  let step_max = {s}")
        out.append("end")
    out.append("let vref_step_max_mv = step_max * 1e3")
    out.append("let vref_step_min_mv = step_min * 1e3")
    out.append("let monotonic = 0")
    out.append("if step_min > 0")
    out.append("  let monotonic = 1")
    out.append("end")
    out.append("print vref_range_mv vref_step_max_mv vref_step_min_mv monotonic")
    out.append(".endc")
    out.append("")
    out.append(".end")
    path = Path(__file__).resolve().parent / "vref_dc.sp"
    path.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()

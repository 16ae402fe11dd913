"""Types out circuits/trim_dac.spice: repeated unit PMOS sources, one instance each."""
from pathlib import Path

UNIT_W, UNIT_L = 2.85, 2.85


def geom(w, nf=1, shared_source=False):
    wf = w / nf
    nd, ns = (nf // 2, nf // 2 + 1) if nf % 2 == 0 else ((nf + 1) // 2,) * 2
    share = 0.5 if shared_source else 1
    area = lambda n, part=1: round(part * n * wf * 0.29, 5)
    perim = lambda n, part=1: round(part * n * 2 * (wf + 0.29), 5)
    return f"ad={area(nd):g} as={area(ns, share):g} pd={perim(nd):g} ps={perim(ns, share):g}"


def pfet(name, d, g, s, b, w, l, nf=1, shared_source=False):
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={w:g} L={l:g} nf={nf} {geom(w, nf, shared_source)}"


# Units are drawn in islands of two around one VDD stripe, and each takes half of it, as the
# extraction does.
def unit(name, drain, gate="NDAC"):
    return pfet(name, drain, gate, "VDD", "VDD", UNIT_W, UNIT_L, shared_source=True)


def nfet(name, d, g, s, b, w, l, nf=1):
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={w:g} L={l:g} nf={nf} {geom(w, nf)}"


# switch width follows the cell current, so every switch drops about the same
SWITCH_W = {0: 0.42, 1: 0.5, 2: 1, 3: 2, 4: 4, 5: 8}


def netlist():
    out = []
    out.append("* 6-bit current-steering trim DAC with half-LSB cell")
    out.append("* Typed out by circuits/trim_dac.py; change the script, then run it.")
    out.append(".subckt trim_dac VDD VSS IFP IFN T0 T1 T2 T3 T4 T5 HALF NDAC")
    out.append("")
    out.append("* Every source is one single-finger unit, repeated. W/L = 1 gives about 0.2 V overdrive at")
    out.append("* 1.56 uA, and 8.1 um2 about 1.75 % current mismatch per unit, 0.14 LSB at the major carry.")
    out.append("* The area was doubled from 4 um2 to bring the DNL over mismatch at ss_cold under 0.5 LSB.")
    out.append("")
    out.append("* reference diode, eight units for the 12.5 uA that the bias sinks")
    for i in range(8):
        out.append(unit(f"XMREF{i + 1}", "NDAC"))
    for k in range(6):
        units = 2 ** k
        out.append("")
        out.append(f"* bit {k}, {units} unit{'s' if units > 1 else ''}" + (", switch width follows the cell current" if k == 0 else ""))
        for i in range(units):
            out.append(unit(f"XMU{k}_{i + 1}", f"S{k}"))
        out.append(pfet(f"XMSP{k}", "IFP", f"T{k}", f"S{k}", "VDD", SWITCH_W[k], 0.15))
        out.append(pfet(f"XMSN{k}", "IFN", f"T{k}B", f"S{k}", "VDD", SWITCH_W[k], 0.15))
        if k == 0:
            out.append(f"* own complement of T{k}, minimum inverter")
        out.append(pfet(f"XMIP{k}", f"T{k}B", f"T{k}", "VDD", "VDD", 0.84, 0.15))
        out.append(nfet(f"XMIN{k}", f"T{k}B", f"T{k}", "VSS", "VSS", 0.42, 0.15))
    out.append("")
    out.append("* half-LSB cell, into IFP while HALF is high, else to VSS")
    out.append(unit("XMUH", "SH"))
    out.append(pfet("XMSPH", "IFP", "HALFB", "SH", "VDD", 0.42, 0.15))
    out.append(pfet("XMSDH", "VSS", "HALF", "SH", "VDD", 0.42, 0.15))
    out.append(pfet("XMIPH", "HALFB", "HALF", "VDD", "VDD", 0.84, 0.15))
    out.append(nfet("XMINH", "HALFB", "HALF", "VSS", "VSS", 0.42, 0.15))
    out.append(".ends trim_dac")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())

#!/usr/bin/env python3
"""The merged core that the benches simulate against Magic's netlist of the same layout, every
finger its own device."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from yerva import fixture

EXTRACTED = fixture.ROOT / "build" / "extracted" / "yerva_core.spice"
CARRIER = 2.44e9
BANK = 4
CODES = (0, 15)


def body(vdd):
    bank = "\n".join(f"VB{k} b{k} 0 {vdd if (BANK >> k) & 1 else 0}" for k in range(3))
    bits = "\n".join(f"VD{k} d{k} 0 0" for k in range(4))
    reference = "\n".join(fixture.vco_lines(["XMREF"]))
    return f"""
.include {fixture.ROOT}/benches/models/coil.spice

* BIAS AND CONTROLS
VDD vdd 0 {vdd}
VSS vss 0 0
IIB vdd ibias 10u
{reference}
VTAILON tailon 0 {vdd}
{bits}
{bank}

* CORE WITH ITS TANK NODES HELD AT VDD
* The unit differential drive reads the core's admittance, the pair's negative conductance with
* the junction and body losses of every device on the tank and source nodes.
VTP tankp 0 DC {vdd} AC 0.5
VTN tankn 0 DC {vdd} AC 0.5 180
XCORE tankp tankn ibias tailon d0 d1 d2 d3 b0 b1 b2 vdd vss yerva_core

* COIL ALONE, FOR THE SCALE OF THE LOSS
VCT ct 0 0
XL lp ln ct 0 yerva_coil
VLP lp 0 DC 0 AC 0.5
VLN ln 0 DC 0 AC 0.5 180
"""


def control(vdd):
    lines = [f"ac lin 1 {CARRIER:g} {CARRIER:g}",
             "let coil_g = real((vln#branch - vlp#branch) / 2)",
             'echo "coil_loss_s = $&coil_g"']
    for code in CODES:
        levels = [vdd if (code >> k) & 1 else 0 for k in range(4)]
        lines += [f"alter VD{k} dc = {level}" for k, level in enumerate(levels)]
        lines += ["op",
                  "let idd = -(vdd#branch + vtp#branch + vtn#branch)",
                  f'echo "idd_a_code{code} = $&idd"',
                  f"ac lin 1 {CARRIER:g} {CARRIER:g}",
                  "let y = (vtn#branch - vtp#branch) / 2",
                  "let g = real(y)",
                  "let b = imag(y)",
                  f'echo "g_s_code{code} = $&g"',
                  f'echo "b_s_code{code} = $&b"']
    return "\n".join(lines)


def figures(text):
    values = {"coil_loss_s": fixture.printed(text, "coil_loss_s")}
    for code in CODES:
        for name in ("idd_a", "g_s", "b_s"):
            values[f"{name}_code{code}"] = fixture.printed(text, f"{name}_code{code}")
    return values


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    if not EXTRACTED.is_file():
        raise fixture.SimulationError(f"{EXTRACTED} is missing; run make extracted")

    merged = fixture.run(env["dir"], "merged", fixture.deck("merged core", body(vdd), control(vdd), vdd))
    drawn = fixture.run(env["dir"], "extracted", fixture.deck("core as extracted, every finger a device",
                                                             body(vdd), control(vdd), vdd, netlist=EXTRACTED))
    merged, drawn = figures(merged), figures(drawn)

    coil_loss = drawn["coil_loss_s"]
    if not coil_loss > 0:
        raise fixture.SimulationError(f"coil loss {coil_loss} is not positive")
    conductance = max(abs(merged[f"g_s_code{code}"] - drawn[f"g_s_code{code}"]) for code in CODES)
    susceptance = max(abs(merged[f"b_s_code{code}"] / drawn[f"b_s_code{code}"] - 1) for code in CODES)
    current = max(abs(merged[f"idd_a_code{code}"] / drawn[f"idd_a_code{code}"] - 1) for code in CODES)
    for code in CODES:
        print(f"core_g_ms_code{code} = {drawn[f'g_s_code{code}'] * 1e3:.5f}")
        print(f"merged_g_ms_code{code} = {merged[f'g_s_code{code}'] * 1e3:.5f}")
    print(f"coil_loss_ms = {coil_loss * 1e3:.5f}")
    # The conductance difference is taken against the coil's loss, which sets the margin, because
    # the core's own net conductance passes through zero between the codes.
    print(f"conductance_error_pct = {conductance / coil_loss * 100:.4f}")
    print(f"susceptance_error_pct = {susceptance * 100:.4f}")
    print(f"current_error_pct = {current * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"merge bench failed: {error}", file=sys.stderr)
        sys.exit(1)

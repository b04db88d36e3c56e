#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain_post.py  Ratio, swings and quadrature of the whole-LO chain run
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lo24 import measure                      # noqa: E402
from lo24.waves import WaveformError, read_wrdata  # noqa: E402

WINDOW = 3e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("chain_post: SIGNOFF_VDD is not set to the supply voltage")
    try:
        waves = read_wrdata(folder / "chain.txt")
        start = waves.time[-1] - WINDOW
        vco = waves.diff("v(vco_p)", "v(vco_n)")
        div = waves.diff("v(div_p)", "v(div_n)")
        divq = waves.diff("v(divq_p)", "v(divq_n)")
        ratio = measure.ratio(waves.time, vco, div, start=start)
        exact = measure.divides(waves.time, vco, div, 4, start=start)
        swing = measure.swing_pp(waves.time, div, start=start)
        vco_swing = measure.swing_pp(waves.time, vco, start=start)
        f_vco = measure.frequency(waves.time, vco, start=start)
        q_swing = measure.swing_pp(waves.time, divq, start=start)
        iq_phase = measure.phase_against_deg(waves.time, divq, div, start=start)
        iq_error = measure.quadrature_error_deg(iq_phase)
        # The source current of vcc is negative while it supplies the LO
        power = -measure.time_average(waves.time, waves["i(vcc)"], start=start) * vdd
        tails = {}
        for stage in ("div1", "div2"):
            # ie flows into the emitter, so a clock pair's tail is -(ie1 + ie2).
            # The stages are extracted, which names a latch device xmaster_xq1.
            pairs = [-(waves[f"@q.xlo.x{stage}.x{latch}_xq1.qnpn13g2[ie]"] + waves[f"@q.xlo.x{stage}.x{latch}_xq2.qnpn13g2[ie]"])
                     for latch in ("master", "slave")]
            tails[stage] = min(measure.time_average(waves.time, pair, start=start) for pair in pairs)
    except (WaveformError, measure.MeasureError) as error:
        sys.exit(f"chain_post: {error}")

    print(f"f_vco_ghz = {f_vco / 1e9:.5f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"ratio = {ratio:.5f}")
    print(f"every_cycle_by_4 = {int(exact)}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"vco_swing_min_mv = {vco_swing * 1e3:.1f}")
    print(f"q_swing_mv = {q_swing * 1e3:.1f}")
    print(f"iq_phase_deg = {iq_phase:.2f}")
    print(f"iq_error_deg = {iq_error:.2f}")
    for stage, amps in tails.items():
        print(f"tail_{stage}_ma = {amps * 1e3:.3f}")


if __name__ == "__main__":
    main()

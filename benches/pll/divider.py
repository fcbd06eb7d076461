import numpy as np

import measure

from pll.common import F_REF, RATIO_CODES, deck_head, inner_nodes, log, netlist_text, pwl, run_ngspice, supply_lines


def divider_check(corner, folder, states=8, seed=7):
    """Ratio of the divider from seeded random power-up states at each N, with reset held, then released."""
    vdd = corner.vdd
    nodes = inner_nodes(netlist_text(folder), "tspc_divider")
    generator = np.random.default_rng(seed)
    failures, cases = 0, 0
    for ratio, (r1, r0) in RATIO_CODES.items():
        period = 1 / (ratio * F_REF)
        for state in range(states):
            levels = generator.choice([0.0, vdd], size=len(nodes))
            t_release = 3e-9
            t_end = t_release + 8.5 * ratio * period
            lines = deck_head(f"divider, N = {ratio}, state {state}", corner, folder) + supply_lines(vdd) + [
                f"vclk clk_source 0 pulse(0 {vdd} 0.3n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
                "rclk clk_source clk 50", f"vrst rst 0 {pwl([(0, 1), (t_release, 0)], vdd)}",
                f"vr1 r1 0 {vdd * r1}", f"vr0 r0 0 {vdd * r0}",
                "xdiv vddd vss clk rst r1 r0 out tspc_divider",
                "xload_pfd pfd_clock out vddd vss sg13g2_inv_1", "xload_count count_clock out vddd vss sg13g2_inv_1",
                "xwire out vss cparasitic C=20f",
                ".ic " + " ".join(f"v(xdiv.{node})={level:g}" for node, level in zip(nodes, levels)),
                f".tran {period / 50:.4e} {t_end:.4e} 0 {period / 50:.4e} uic", ".save v(out)",
                ".control", "run", "set wr_singlescale", "set numdgt=12", f"wrdata divider_{ratio}_{state}.txt v(out)",
                ".endc", ".end"]
            run_ngspice("\n".join(lines) + "\n", folder, f"divider_{ratio}_{state}", 5)
            t, out = measure.read_wrdata(folder / f"divider_{ratio}_{state}.txt", ["v(out)"], single_scale=True)["v(out)"]
            cases += 1
            held = out[(t > 1.5e-9) & (t < t_release)]
            try:
                edges = measure.crossings(t, out, vdd / 2, "rise")
                periods = np.diff(edges[edges > t_release])[-6:]
                good = periods.size == 6 and np.allclose(periods, ratio * period, rtol=0.01) and np.ptp(held) < 0.1 * vdd
            except measure.MeasureError:
                good = False
            if not good:
                failures += 1
                log(f"divider: N = {ratio}, power-up state {state} fails")
    return {"divider_cases": cases, "divider_failures": failures}

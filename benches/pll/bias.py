import measure

from pll.common import BenchError, band_lines, deck_head, echo_values, oscillator_lines, run_ngspice, supply_lines


def preset_voltage(corner, folder):
    lines = deck_head("loop filter preset", corner, folder) + supply_lines(corner.vdd) + [
        f"vpreset preset 0 {corner.vdd}", "vpd pd 0 0", "xfilter vdda vss vctrl preset pd loop_filter",
        ".control", "op", "echo PRESET $&v(vctrl)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "preset", 5)
    return echo_values(text, "PRESET")[0][0]


def bias_node(corner, folder, band, vctrl, probe=2e-6):
    """vbp against a probe current, and with the second pump's UP and DN held on."""
    vdd = corner.vdd
    lines = deck_head(f"vbp node, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vset vctrl 0 {vctrl}", "iprobe vbp 0 0", *oscillator_lines(vdd, buffers=False), ".control",
        "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        f"alter iprobe = {probe}", "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        "alter iprobe = 0", f"alter vup = {vdd}", f"alter vupb = 0", "op", "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", "destroy all",
        "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0", "op",
        "echo NODE $&v(vbp) $&v(vbn) $&i(vring)", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, f"vbp_band{band}", 5)
    rows = echo_values(text, "NODE")
    if len(rows) != 4:
        raise BenchError("the vbp deck printed the wrong number of points")
    (vbp, vbn, _), (vbp_probe, _, _), (vbp_up, _, _), (vbp_dn, _, _) = rows
    resistance = (vbp - vbp_probe) / probe
    return {"vbp": vbp, "vbn": vbn, "r_vbp": resistance, "i2_up": (vbp - vbp_up) / resistance,
            "i2_dn": (vbp_dn - vbp) / resistance, "offset": vbp - vctrl}


def bias_start(corner, folder, band):
    """Time for vbn to settle within 1% of its final value from all nodes at zero, with the start-up enabled."""
    vdd = corner.vdd
    lines = deck_head(f"bias start-up, band {band}", corner, folder) + supply_lines(vdd) + band_lines(vdd, band) + [
        f"vpreset preset 0 {vdd}", "xfilter vdda vss vctrl preset pd loop_filter",
        *oscillator_lines(vdd, startup=1, buffers=False),
        ".tran 20p 0.7u uic", ".save v(vbn)",
        ".control", "run", "set wr_singlescale", "set numdgt=12", "wrdata start.txt v(vbn)", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "bias_start", 15)
    t, vbn = measure.read_wrdata(folder / "start.txt", ["vbn"], single_scale=True)["vbn"]
    return measure.settle_to_final(t, vbn, 0.01, 0.1e-6)

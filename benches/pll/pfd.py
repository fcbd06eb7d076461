from pll.common import T_REF, deck_head, echo_values, pwl, run_ngspice, supply_lines


def pfd_check(corner, folder):
    """UP and DN with pfd_en low while both clocks run, then the UP width for a 1 ns late feedback edge."""
    vdd = corner.vdd
    lines = deck_head("pfd enable", corner, folder) + supply_lines(vdd) + [
        f"vref ref_source 0 pulse(0 {vdd} 2n 100p 100p {T_REF / 2 - 100e-12} {T_REF})", "rref ref_source ref 50",
        f"vfb fb_source 0 pulse(0 {vdd} 3n 100p 100p {T_REF / 2 - 100e-12} {T_REF})", "rfb fb_source fb 50",
        f"ven pfd_en 0 {pwl([(0, 0), (100e-9, 1)], vdd)}",
        "xpfd vddd vss ref fb pfd_en up upb dn dnb pfd",
        *(f"xload_{name} {name} vss cparasitic C=10f" for name in ("up", "upb", "dn", "dnb")),
        ".tran 10p 160n",
        ".control", "run",
        "meas tran up_off max v(up) from=1n to=99n", "meas tran dn_off max v(dn) from=1n to=99n",
        f"meas tran up_rise when v(up)={vdd / 2} rise=1 from=100n", f"meas tran up_fall when v(up)={vdd / 2} fall=1 from=100n",
        f"meas tran dn_rise when v(dn)={vdd / 2} rise=1 from=100n", f"meas tran dn_fall when v(dn)={vdd / 2} fall=1 from=100n",
        "echo PFD $&up_off $&dn_off $&up_rise $&up_fall $&dn_rise $&dn_fall", ".endc", ".end"]
    text, _ = run_ngspice("\n".join(lines) + "\n", folder, "pfd_enable", 10)
    up_off, dn_off, up_rise, up_fall, dn_rise, dn_fall = echo_values(text, "PFD")[0]
    return {"pfd_disabled_peak_mv": 1e3 * max(up_off, dn_off), "pfd_up_width_ns": 1e9 * (up_fall - up_rise),
            "pfd_dn_width_ns": 1e9 * (dn_fall - dn_rise)}

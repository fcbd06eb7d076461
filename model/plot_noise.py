import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.loop import ModelError  # noqa: E402
from model.noise import jitter_by_source, load_sources  # noqa: E402

FORMAT = """\
The sources file is one JSON object with these members (SI units throughout):

  corner       optional label for the title, e.g. "ss"
  loop         the loop parameters: ratio, k_vco, k_vbp, i_pump, i_pump2,
               r_vbp, vbp_pole_hz, and optionally c1, f_ref, leakage,
               reset_pulse, pump_mismatch. The output runs at ratio * f_ref.
  ring         gamma_rms, gamma_dc, white_psd (A^2/Hz one-sided per node),
               flicker_corner_hz, q_max (C), nodes (integer)
  control      optional, name -> {gain_hz_per_v, voltage_psd (V^2/Hz),
               flicker_corner_hz (optional)} for noise on vctrl, vbp or vbn
  pump         optional, main pump: current_psd (A^2/Hz while on), duty (on
               time over T_ref), flicker_corner_hz (optional)
  pfd_divider  optional, jitter_s (rms per reference edge), flicker_corner_hz
  buffers      optional, jitter_s (rms per output edge), flicker_corner_hz

Ring and control noise are high-passed by 1 - H, pump and PFD/divider noise
low-passed by N H, and buffer noise is added unshaped. A missing or unknown
member is an error.
"""


def plot(result, title, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, curve in result.items():
        width = 2.0 if name == "total" else 1.2
        label = f"{name} ({curve['jitter_s'] * 1e12:.2f} ps)"
        axes.semilogx(curve["f"], curve["l_dbc"], linewidth=width, label=label)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise at the output by source, from a sources file.",
                                     epilog=FORMAT, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sources", type=Path, help="sources file (JSON)")
    parser.add_argument("-o", "--output", type=Path, required=True, help="PNG to write")
    parser.add_argument("--f-low", type=float, default=10e3, help="lowest offset (Hz), default 10 kHz")
    parser.add_argument("--f-high", type=float, default=25e6, help="highest offset (Hz), default 25 MHz")
    arguments = parser.parse_args(argv)

    try:
        sources = load_sources(arguments.sources)
        result = jitter_by_source(sources, f_low=arguments.f_low, f_high=arguments.f_high)
    except ModelError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    total = result["total"]["jitter_s"]
    f_out = sources["loop"].f_out
    corner = sources.get("corner", "")
    title = (f"{corner} {f_out / 1e6:.0f} MHz, {total * 1e12:.2f} ps rms "
             f"from {arguments.f_low / 1e3:g} kHz to {arguments.f_high / 1e6:g} MHz (model)").strip()
    plot(result, title, arguments.output)
    for name, curve in result.items():
        print(f"{name:<20s} {curve['jitter_s'] * 1e12:8.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

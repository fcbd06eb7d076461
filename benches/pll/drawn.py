from pll.common import corner_from_environment, log, print_figures, run_folder
from pll.phases import probe

TOP_BAND = 7
VCTRL = 0.52    # V, the loop filter's preset at ss


def drawn(arguments):
    """The top band's frequency on the drawn ring and bias alone: the layout margin.

    Each phase carries the phase buffers' input capacitance (BUFFER_INPUT) in place of the buffers, and vctrl is held at
    the preset's value at ss, so that nothing but the drawn cells is simulated.
    """
    corner = corner_from_environment(arguments.corner)
    folder = run_folder(corner, "drawn")
    frequency, cpu = probe(corner, folder, "top", VCTRL, TOP_BAND, buffers=False)
    log(f"drawn at {corner.name}: band {TOP_BAND} at {frequency / 1e6:.1f} MHz at vctrl {VCTRL} V")
    print_figures({"top_band_mhz": frequency / 1e6, "drawn_cpu_s": cpu})

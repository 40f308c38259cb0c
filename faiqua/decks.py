"""The filter as the tuned benches drive and load it."""

from faiqua import bench

# what the next stage presents at the output
LOAD_DIFF_OHM = 10e3
LOAD_SIDE_F = 2e-12
SOURCE_LEG_OHM = 500


def code_lines(corner, code):
    """Code lines at a fixed code, driven through the kit buffers that the logic uses."""
    lines = []
    for index, bit in enumerate(bench.code_bits(code)):
        name = 4 - index
        lines.append(f"vcode{name} codesrc{name} 0 {bit * corner.vdd}")
        lines.append(f"xcodebuf{name} codesrc{name} 0 0 vdd vdd code{name} sky130_fd_sc_hd__buf_8")
    return "\n".join(lines)


def source_and_load(corner, emf):
    """The 1 kOhm source around vcm and the next stage's load, on inp, inn, outp and outn.

    The source EMF is the node emf against ground, split into two antiphase halves around
    vcm by noiseless controlled sources; the 500 Ohm legs are real resistors. emf holds
    the lines that drive it.
    """
    return "\n".join([
        emf,
        f"vsrccm srccm 0 {corner.vcm}",
        "esrcp srcp srccm emf 0 0.5",
        "esrcn srcn srccm emf 0 -0.5",
        f"rsrcp srcp inp {SOURCE_LEG_OHM}",
        f"rsrcn srcn inn {SOURCE_LEG_OHM}",
        f"rload outp outn {LOAD_DIFF_OHM:g}",
        f"cloadp outp 0 {LOAD_SIDE_F:g}",
        f"cloadn outn 0 {LOAD_SIDE_F:g}",
    ])


def filter_netlist(corner, code, emf="vin emf 0 dc 0 ac 1", wide=False):
    """Bias block and filter at a code and setting, with the 1 kOhm source and the next
    stage's load."""
    return "\n".join([
        f"vsupply vdd 0 {corner.vdd}",
        "iref 0 ibias 10u",
        "rrefout ibias 0 10meg",
        "* replica held off, as after lock",
        "xbias ibias 0 0 vcm vhold ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 faiqua_bias",
        code_lines(corner, code),
        f"vwide wide 0 {corner.vdd if wide else 0}",
        "xfilter inp inn outp outn code4 code3 code2 code1 code0 wide vdd vcm vhold ib1 ib2 ib3 ib4 ib5 "
        "ib6 vdd 0 faiqua_filter",
        source_and_load(corner, emf),
    ])


FILTER_UPPER = ("faiqua_biquad", "faiqua_filter", "faiqua_digital")


def control(lines):
    """A .control block of one thread that writes vectors with their names on one scale."""
    return "\n".join([".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                      *lines, ".endc"])


def output_transient_control(t_stop):
    """A transient at 1 ns steps that writes the differential output to tones.txt."""
    return "\n" + control(["save v(outp) v(outn)", f"tran 1n {t_stop:g} 0 1n",
                            "let vdiff = v(outp) - v(outn)", "wrdata tones.txt vdiff"]) + "\n"

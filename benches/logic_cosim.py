"""The logic's d_cosim instance, in the bit order of rtl/cosim/rufous_logic_cosim.sv."""

from pathlib import Path

LIBRARY = Path("build") / "cosim" / "rufous_logic.so"

CONTROL = ["ref_in", "rst_n", "up3", "up2", "up1", "up0", "dn3", "dn2", "dn1", "dn0",
           "hold_acquisition", "track"]
STATUS = (["band2", "band1", "band0"] + [f"code{bit}" for bit in range(8, -1, -1)]
          + ["p2", "p1", "p0", "n16"] + [f"keeper{bit}" for bit in range(3, -1, -1)]
          + ["locked", "tracking"] + [f"d2_{bit}" for bit in range(3, -1, -1)]
          + [f"integral{bit}" for bit in range(8, 3, -1)])
FILTER = [f"held{bit}" for bit in range(14, -1, -1)] + [f"word{bit}" for bit in range(14, -1, -1)]


def field(value, width, name):
    if int(value) != value or not 0 <= value < 2 ** width:
        raise ValueError(f"{name} = {value} does not fit in {width} bits")
    return [(int(value) >> bit) & 1 for bit in range(width - 1, -1, -1)]


def preset_bits(band, code, n, keeper):
    """The 27 preset bits, most significant first, with code in codes and rounded to 1/64."""
    if not 8 <= n <= 16:
        raise ValueError(f"N = {n} is outside 8 to 16")
    return (field(band, 3, "band") + field(round(code * 64), 15, "code") + field(n, 5, "N")
            + field(keeper, 4, "keeper"))


def slope_bits(slope):
    """The 16 bits of the DCO slope (fraction of frequency a code, in 2^-24), most significant first.

    0 leaves the filter at its nominal slope.
    """
    return field(slope, 16, "slope")


def instance(control, slope, preset, status, library, name="alogic", delay="200p"):
    """Model and instance lines.

    control and status map port bit names to digital nodes; a status or filter bit left out gets a
    node of its own. slope holds 16 digital nodes and preset 27, most significant first, and they
    follow control in the order that Verilator gives the ports.
    """
    missing = [bit for bit in CONTROL if bit not in control]
    if missing:
        raise ValueError(f"control bits without a node: {', '.join(missing)}")
    unknown = [bit for bit in list(control) + list(status) if bit not in CONTROL + STATUS + FILTER]
    if unknown:
        raise ValueError(f"no such logic port bit: {', '.join(unknown)}")
    if len(slope) != 16:
        raise ValueError(f"the slope vector has 16 bits, not {len(slope)}")
    if len(preset) != 27:
        raise ValueError(f"the preset vector has 27 bits, not {len(preset)}")
    inputs = [control[bit] for bit in CONTROL] + list(slope) + list(preset)
    outputs = [status.get(bit, f"{name}_{bit}") for bit in STATUS + FILTER]
    return (f".model {name}_model d_cosim simulation=\"{library}\" delay={delay}\n"
            f"{name} [{' '.join(inputs)}] [{' '.join(outputs)}] {name}_model\n")

import numpy as np

from measure import noise_figure_db

from . import spice
from .blocks import REFERENCE_AMPS, header
from .bypass import FREQUENCIES as BYPASS_FREQUENCIES
from .netlist import without_includes

SPOT_FREQUENCIES = (2.44e9, 3.5e9, 5.0e9)  # S21 of both modes, printed beside the model's
SOURCE_EMF = 2.0  # so that v(rfout) reads as S21


def noise_figure(environment, root, frequency):
    """S21, NF and the gain from the source's EMF to buf_in of the whole macro at one frequency, low-band
    mode, and S21 in bypass, on the netlist that signoff hands over.

    The source and load are noiseless, so the input-referred noise is what the macro adds.
    """
    macro = without_includes(root / "circuit/tyrian_twopath.sp")
    vdd = environment["vdd"]
    points = f"lin 3 {frequency * 0.999} {frequency * 1.001}"
    lines = [
        "* macro noise figure and bypass S21 for the model's comparison",
        header(environment),
        (root / "circuit/coil.sp").read_text(),
        macro,
        f"Vdd vdd 0 dc {vdd}",
        f"Iref vdd iref dc {REFERENCE_AMPS}",
        "Vband band 0 dc 0",
        f"Ven en 0 dc {vdd}",
        "Vbyp byp 0 dc 0",
        f"Vs1 p1 0 dc 0 ac {SOURCE_EMF}",
        "Rs1 p1 rfin 50 noisy=0",
        "Rs2 rfout 0 50 noisy=0",
        "Xdut rfin rfout band en byp iref vdd 0 tyrian_twopath",
        ".control",
        f"ac {points}",
        "let s21_magnitude = abs(v(rfout)[1])",
        "let buf_in_magnitude = abs(v(xdut.buf_in)[1])",
        "print s21_magnitude buf_in_magnitude",
        f"noise v(rfout) vs1 {points}",
        "setplot previous",
        "let input_noise = inoise_spectrum[1]",
        "print input_noise",
    ]
    spots = []
    for mode, level in (("lb", 0), ("hb", vdd)):
        lines.append(f"alter vband dc = {level}")
        for index, spot in enumerate(SPOT_FREQUENCIES):
            name = f"s21_{mode}_{index}"
            lines += [f"ac lin 1 {spot} {spot}", f"let {name} = abs(v(rfout))", f"print {name}"]
            spots.append(name)
    lines += ["alter vband dc = 0", f"alter vbyp dc = {vdd}"]
    for index, bypass_frequency in enumerate(BYPASS_FREQUENCIES):
        lines += [f"ac lin 1 {bypass_frequency} {bypass_frequency}",
                  f"let bypass_s21_{index} = abs(v(rfout))", f"print bypass_s21_{index}"]
    lines += [
        ".endc",
        ".end",
    ]
    expect = (["s21_magnitude", "buf_in_magnitude", "input_noise"] + spots
              + [f"bypass_s21_{index}" for index in range(len(BYPASS_FREQUENCIES))])
    values = spice.run(environment["folder"], "transistors", "\n".join(lines) + "\n", expect)
    return {
        "s21_db": float(20 * np.log10(values["s21_magnitude"])),
        "buf_in_gain": float(values["buf_in_magnitude"] / SOURCE_EMF),
        "nf_db": float(noise_figure_db(values["input_noise"])),
        "spot_s21_db": {name: float(20 * np.log10(values[name])) for name in spots},
        "bypass_s21_db": [float(20 * np.log10(values[f"bypass_s21_{index}"]))
                          for index in range(len(BYPASS_FREQUENCIES))],
    }

# ----------------------------------------------------------------------------
# tests/cases/make_cases.py   waveform files with known answers
# ----------------------------------------------------------------------------
"""Writes the waveform files under tests/cases/ that the measurement tests read.

The noise case (noise_case) is written by tests/test_noise.py into a
temporary folder instead.

    python3 tests/cases/make_cases.py

Every answer is set here in closed form: pulses of the form
A (t/tp) exp(1 - t/tp) peak at A exactly tp after their start; a current
pulse carries exactly the charge given; a comparator trips exactly at the
offset given, late by a fixed delay on both ramps; noise spectra are power
laws whose integrals are known.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# pulse cases: sensitivity 11 mV/fC, peaking 16 ns after the edge midpoint
SENSITIVITY = 11e-3
PEAKING = 16e-9
CHARGES = (10.0, 30.0, 55.0, 80.0)
EDGE_START, EDGE = 100e-9, 2e-9
STEP = 1e-9


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>14}" for name in names)]
    lines += [" ".join(f"{value:14.6e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def shaped(t, start, amplitude, peaking):
    x = np.clip((t - start) / peaking, 0, None)
    return amplitude * x * np.exp(1 - x)


def injection(charge_fc, sign=1.0, baseline=0.0, lobe=0.35):
    t = np.arange(0, 600e-9 + STEP / 2, STEP)
    midpoint = EDGE_START + EDGE / 2
    amplitude = SENSITIVITY * charge_fc
    shaper = baseline + sign * shaped(t, midpoint, amplitude, PEAKING)
    # a later negative lobe that is zero before 5 peaking times
    shaper -= sign * shaped(t, midpoint + 5 * PEAKING, lobe * amplitude, 3 * PEAKING)
    # current through the injection capacitor: a 2 ns square carrying -charge
    current = np.where((t >= EDGE_START) & (t < EDGE_START + EDGE), -charge_fc * 1e-15 / EDGE, 0.0)
    inj = -0.02 * charge_fc * np.clip((t - EDGE_START) / EDGE, 0, 1)
    return {"time": t, "shaper": shaper, "current": current, "inj": inj}


def pulse_cases():
    for index, charge in enumerate(CHARGES, start=1):
        write(HERE / "pulse_good" / f"pulse{index}.txt", injection(charge, baseline=1e-3))
        write(HERE / "pulse_inverted" / f"pulse{index}.txt", injection(charge, sign=-1.0))


def recovery_case():
    """Peak 100 mV at 116 ns; a tail excursion of -1.5 mV at 1000 ns and +0.9 mV at 1400 ns."""
    t = np.arange(0, 1.7e-6 + 1e-9, 2e-9)
    shaper = shaped(t, 100e-9, 0.1, PEAKING)
    shaper += -1.5e-3 * np.exp(-(((t - 1000e-9) / 40e-9) ** 2))
    shaper += 0.9e-3 * np.exp(-(((t - 1400e-9) / 40e-9) ** 2))
    write(HERE / "recovery" / "recovery.txt", {"time": t, "shaper": shaper})


def trip_case():
    """Comparator offset +3 mV, 20 ns late on each ramp; ramps of 100 mV/us."""
    t = np.arange(0, 4e-6 + 1e-9, 2e-9)
    threshold = np.interp(t, [0, 0.5e-6, 1.5e-6, 2.5e-6, 3e-6], [0, -0.05, 0.05, -0.05, 0])
    delayed = np.interp(t - 20e-9, t, threshold, left=threshold[0])
    comp = np.where(delayed < 3e-3, 1.2, 0.0)
    write(HERE / "trip" / "trip.txt", {"time": t, "threshold": threshold, "comp": comp})


def broken_cases():
    folder = HERE / "broken"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "empty.txt").write_text("")
    (folder / "header_only.txt").write_text("time shaper\n")
    (folder / "garbled.txt").write_text("time shaper\n0 0.1\n1e-9 nan?\n2e-9 0.3\n")
    (folder / "ragged.txt").write_text("time shaper\n0 0.1\n1e-9\n")
    (folder / "backwards.txt").write_text("time shaper\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")


# noise case: per-device spectra in an ASCII raw file, as ngspice writes noise1
NOISE_FREQUENCY = np.logspace(3, 10, 71)
NOISE_DEVICES = {
    # name: (power density in V^2/Hz at 1 MHz, slope of the density in f)
    "rterm": (6e-14, 0.0),
    "n.xdut.xbias.xibpa_source.nsg13_hv_pmos": (1e-14, -1.0),
    "n.xdut.xpa.xpgate_filter.nr1": (2e-15, 0.0),
    "n.xdut.xcore.xda2.xr1.nr1": (1e-15, 0.0),
}
NOISE_INPUTS = 10
NOISE_INPUT_DENSITY = 5e-16
NOISE_SPLIT = 0.25
NOISE_SENSITIVITY = 11e-3


def noise_density(level, slope):
    return level * (NOISE_FREQUENCY / 1e6) ** slope


def power_law_integral(level, slope):
    """Exact integral of level (f / 1 MHz)^slope over the case's frequencies."""
    f0, f1 = NOISE_FREQUENCY[0], NOISE_FREQUENCY[-1]
    if slope == -1.0:
        return level * 1e6 * np.log(f1 / f0)
    return level * 1e6 * ((f1 / 1e6) ** (slope + 1) - (f0 / 1e6) ** (slope + 1)) / (slope + 1)


def noise_answers():
    """Total output power and each group's power, in V^2."""
    powers = {name: power_law_integral(*spec) for name, spec in NOISE_DEVICES.items()}
    powers["inputs"] = NOISE_INPUTS * power_law_integral(NOISE_INPUT_DENSITY, 0.0)
    return sum(powers.values()), powers


def raw_text(names, columns, title):
    lines = [f"Title: {title}", "Date: generated by tests/cases/make_cases.py",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.9e}")
        lines += [f"\t{column[point]:.9e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


def noise_case(folder):
    """A noise bench run in folder: spectra, the deck's scalars and its 30 fC pulse.

    Each MOS and resistor appears whole and split into two sources, as OSDI
    devices do; the MOS has its flicker source twice, as the kit's model has.
    The tests write it into a temporary folder: its spectra are a raw file,
    which is not kept in the tree.
    """
    names, columns = ["frequency"], [NOISE_FREQUENCY]
    total = np.zeros_like(NOISE_FREQUENCY)
    devices = dict(NOISE_DEVICES)
    for index in range(1, NOISE_INPUTS + 1):
        devices[f"n.xdut.xpa.xinput{index}.nsg13_hv_nmos"] = (NOISE_INPUT_DENSITY, 0.0)
    for name, (level, slope) in devices.items():
        density = noise_density(level, slope)
        total += density
        names.append(f"onoise_{name}")
        columns.append(np.sqrt(density))
        if name.startswith("n."):
            parts = [("flicker", 0.0), ("flicker", 0.0), ("idid", 1 - NOISE_SPLIT), ("rgate", NOISE_SPLIT)]
        else:
            parts = [("1overf", 0.0), ("thermal", 1.0)]
        for suffix, share in parts:
            names.append(f"onoise_{name}_{suffix}")
            columns.append(np.sqrt(share * density))
    names.insert(1, "inoise_spectrum")
    columns.insert(1, np.sqrt(total) / 100)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_shaper.raw").write_text(raw_text(names, columns, "noise case"))

    power, _ = noise_answers()
    (folder / "noise_values.txt").write_text(
        f"onoise_shaper = {np.sqrt(power):.9e}\ngain_da4 = 5.000000000e+00\nonoise_cal = {5 * 0.05 * 30 * NOISE_SENSITIVITY / 30:.9e}\n")
    pulse = injection(30.0)
    pulse["shaper"] = shaped(pulse["time"], EDGE_START + EDGE / 2, 30 * NOISE_SENSITIVITY, PEAKING)
    write(folder / "noise_pulse.txt", pulse)



# overload cases: a lone 30 fC, then large charges each followed by 30 fC
OVERLOAD_STEP = 4e-9
OVERLOAD_CURRENT = 2 * OVERLOAD_STEP
OVERLOAD_LONE, OVERLOAD_FIRST, OVERLOAD_SPACING, OVERLOAD_FOLLOW = 0.2e-6, 0.6e-6, 1.2e-6, 0.6e-6
OVERLOAD_THRESHOLD, OVERLOAD_RELEASE = 0.110, 0.090


def comparator(shaper):
    """COMP at 1.2 V with hysteresis: high above 110 mV, low again below 90 mV."""
    comp = np.zeros_like(shaper)
    state = False
    for index, value in enumerate(shaper):
        state = value > OVERLOAD_THRESHOLD if not state else value > OVERLOAD_RELEASE
        comp[index] = 1.2 if state else 0.0
    return comp


def overload_case(folder, charges):
    """charges: (nominal fC, late lobe in V at 400 ns, peak of the following 30 fC over the lone one's)."""
    stop = OVERLOAD_FIRST + len(charges) * OVERLOAD_SPACING
    t = np.arange(0, stop + OVERLOAD_STEP / 2, OVERLOAD_STEP)
    lone_peak = 30 * SENSITIVITY
    injections = [(OVERLOAD_LONE, 30.0, lone_peak, 0.0)]
    for index, (charge, lobe, ratio) in enumerate(charges):
        at = OVERLOAD_FIRST + index * OVERLOAD_SPACING
        injections.append((at, charge, 1.5, lobe))
        injections.append((at + OVERLOAD_FOLLOW, 30.0, ratio * lone_peak, 0.0))
    shaper = np.zeros_like(t)
    current = np.zeros_like(t)
    inj = np.zeros_like(t)
    for at, charge, peak, lobe in injections:
        shaper += shaped(t, at + EDGE / 2, peak, PEAKING)
        shaper -= shaped(t, at + EDGE / 2 + 5 * PEAKING, 0.35 * peak, 3 * PEAKING)
        shaper += lobe * np.exp(-(((t - at - 400e-9) / 40e-9) ** 2))
        pulse = (t > at - OVERLOAD_STEP / 2) & (t < at + OVERLOAD_CURRENT - OVERLOAD_STEP / 2)
        current += np.where(pulse, -charge * 1e-15 / OVERLOAD_CURRENT, 0.0)
        inj -= 0.02 * charge * np.clip((t - at) / EDGE, 0, 1)
    write(folder / "overload.txt", {"time": t, "shaper": shaper, "comp": comparator(shaper),
                                    "logic": np.full_like(t, 1.2), "current": current, "inj": inj})
    lines = [f"lone = {OVERLOAD_LONE:.6e}", f"follow = {OVERLOAD_FOLLOW:.6e}", f"stop = {stop:.6e}"]
    for index, (charge, _, _) in enumerate(charges, start=1):
        lines += [f"event{index} = {OVERLOAD_FIRST + (index - 1) * OVERLOAD_SPACING:.6e}", f"charge{index} = {charge:g}"]
    (folder / "overload_times.txt").write_text("\n".join(lines) + "\n")
    preamp_stress(folder, t, OVERLOAD_FIRST + (len(charges) - 1) * OVERLOAD_SPACING)


# preamp nets in the overload run: every inner net at 1.0 V, VDDA 3.6 V, OUT 1.8 V, IN at 0.9 V with a
# 2 ns dip to -0.31 V at the largest charge. The clamp (VDDA to IN) then sees 3.91 V drain-source, and its
# gate at 1.0 V sits 1.31 V above IN, its source in the dip: the largest of each.
PREAMP_INNER = ("feedback", "drain", "pgate", "bleed_source", "ncascode", "boost_source", "load_source",
                "load_middle", "pcascode", "pgate_reference", "pgate_source", "pcascode_source", "clamp_gate",
                "limit_reference", "limit_source", "limit_middle", "limit_drain")


def preamp_stress(folder, run, dip):
    t = np.union1d(np.arange(0, run[-1], 50e-9), [dip, dip + 1e-9, run[-1]])
    columns = {"time": t, "in": np.where((t >= dip) & (t < dip + 2e-9), -0.31, 0.9), "out": np.full_like(t, 1.8),
               "ib": np.full_like(t, 1.0), "ibf": np.full_like(t, 1.0), "vdda": np.full_like(t, 3.6)}
    columns.update({f"v(xdut.xpa.{name})": np.full_like(t, 1.0) for name in PREAMP_INNER})
    write(folder / "overload_preamp.txt", columns)


def overload_cases():
    # a late lobe of 0.2 V fires COMP a second time; a follow-up at 0.8 of the lone one is not clean
    overload_case(HERE / "overload_middle", [(800, 0.0, 1.0), (1600, 0.2, 1.0), (3200, 0.0, 1.0)])
    overload_case(HERE / "overload_last", [(800, 0.0, 1.0), (1600, 0.05, 1.0), (3200, 0.2, 1.0)])
    overload_case(HERE / "overload_small_follow", [(800, 0.0, 1.0), (1600, 0.0, 0.8)])
    overload_case(HERE / "overload_clean", [(800, 0.0, 1.0), (1600, 0.05, 0.97)])


if __name__ == "__main__":
    pulse_cases()
    recovery_case()
    trip_case()
    broken_cases()
    overload_cases()

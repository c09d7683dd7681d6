# ----------------------------------------------------------------------------
# tests/cases/make_cases.py   waveform files with known answers
# ----------------------------------------------------------------------------
"""Writes the waveform files under tests/cases/ that the measurement tests read.

    python3 tests/cases/make_cases.py

Every answer is set here in closed form: pulses of the form
A (t/tp) exp(1 - t/tp) peak at A exactly tp after their start; a current
pulse carries exactly the charge given; a comparator trips exactly at the
offset given, late by a fixed delay on both ramps.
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


if __name__ == "__main__":
    pulse_cases()
    recovery_case()
    trip_case()
    broken_cases()

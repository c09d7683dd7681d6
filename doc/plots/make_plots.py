# ----------------------------------------------------------------------------
# doc/plots/make_plots.py   datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

plt.rcParams["axes.titlesize"] = 10  # the titles name their run and must fit a 6-inch figure

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from medrik import measure, noise  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def pulses(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index in range(1, 5):
        table = measure.read_table(spec / "pulse" / "tt" / f"pulse{index}.txt", ["time", "shaper", "current"])
        base = measure.baseline(table["time"], table["shaper"], 40e-9, 95e-9)
        charge = -measure.injected_charge(table["time"], table["current"], 90e-9, 400e-9) * 1e15
        axis.plot((table["time"] - 101e-9) * 1e9, (table["shaper"] - base) * 1e3, label=f"{charge:.0f} fC")
    axis.set_xlim(-20, 300)
    axis.set_xlabel("time from injection (ns)")
    axis.set_ylabel("DA3 OUTP - OUTN (mV)")
    axis.set_title("Shaper output at tt, core and preamp extracted (pulse bench)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(HERE / "pulse_tt.png")


def recovery(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        table = measure.read_table(spec / "recovery" / corner / "recovery.txt", ["time", "shaper"])
        base = measure.baseline(table["time"], table["shaper"], 40e-9, 95e-9)
        peak = measure.largest_excursion(table["time"], table["shaper"], (40e-9, 95e-9), 100e-9, 500e-9)
        axis.plot((table["time"] - 100e-9) * 1e9, 100 * (table["shaper"] - base) / peak, label=corner)
    axis.axhspan(-2, 2, color="0.85", label="2% of peak")
    axis.axvline(500, color="0.5", linewidth=0.8)
    axis.set_xlim(0, 1500)
    axis.set_ylim(-10, 10)
    axis.set_xlabel("time from the start of the ion tail (ns)")
    axis.set_ylabel("DA3 output (% of peak)")
    axis.set_title("Recovery after the ion tail, core and preamp extracted (recovery bench)")
    axis.grid(alpha=0.3)
    axis.legend(ncol=5, fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "recovery.png")


def spectrum(spec):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        names, data = noise.read_raw(spec / "noise" / corner / "noise_shaper.raw")
        frequency = data[:, names.index("frequency")]
        density = data[:, names.index(noise.TOTAL)]
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.set_xlim(1e3, 1e10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("DA3 OUTP - OUTN (nV/rtHz)")
    axis.set_title("Output noise at DA3, core and preamp extracted (noise bench, .noise)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "noise_da3.png")


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/medrik/spec")
    if not spec.is_dir():
        sys.exit(f"no sign-off run at {spec}")
    pulses(spec)
    recovery(spec)
    spectrum(spec)


if __name__ == "__main__":
    main()

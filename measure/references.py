"""How far VCM and VREF move at the instants of a read that their levels enter."""

import argparse
import os
import sys

import numpy as np

from measure.waves import WaveError, crossings, load, print_figures, sample

SIGNALS = ["vcm", "vref", "bs", "br", "nrst", "d1v", "d2v", "vdd"]
EVENTS = ["bs", "br", "release", "d1", "d2"]


def first_after(edges, instant, what):
    later = edges[edges > instant]
    if later.size == 0:
        raise WaveError(f"no {what} after {1e9 * instant:.1f} ns")
    return float(later[0])


def instants(time, waves):
    """The BS and BR sample instants, island release and D1 and D2 strobes of each row.

    A row is keyed on its BR instant, and its release is the next fall of NRST.
    """
    logic = 0.5 * float(np.median(waves["vdd"]))
    edges = {name: crossings(time, waves[name], logic, "fall") for name in ("bs", "br", "nrst", "d1v", "d2v")}
    if edges["br"].size == 0:
        raise WaveError("no BR sample instant in the record")
    rows = []
    for reset in edges["br"]:
        signal = edges["bs"][edges["bs"] <= reset]
        if signal.size == 0:
            raise WaveError(f"the BR instant at {1e9 * reset:.1f} ns has no BS instant before it")
        release = first_after(edges["nrst"], reset, "island release")
        d1 = first_after(edges["d1v"], release, "D1 strobe")
        d2 = first_after(edges["d2v"], d1, "D2 strobe")
        rows.append({"bs": float(signal[-1]), "br": float(reset), "release": release, "d1": d1, "d2": d2})
    return rows


def signed_worst(values):
    """The value of largest size, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def excursions(time, waves, prime=0):
    """Each reference less its median at every instant, the worst over the rows after the primed ones."""
    rows = instants(time, waves)[prime:]
    if not rows:
        raise WaveError("no row is left after the primed ones")
    figures = {}
    for reference in ("vcm", "vref"):
        level = float(np.median(waves[reference]))
        offsets = {event: [float(sample(time, waves[reference], row[event])) - level for row in rows]
                   for event in EVENTS}
        for event in EVENTS:
            figures[f"{reference}_{event}_uv"] = 1e6 * signed_worst(offsets[event])
        span = time >= rows[0]["bs"] - 100e-9
        figures[f"{reference}_peak_mv"] = 1e3 * signed_worst(waves[reference][span] - level)
    # what the read takes as a difference: VCM between the two samples, VREF between the strobes
    vcm = [float(sample(time, waves["vcm"], row["bs"]) - sample(time, waves["vcm"], row["br"])) for row in rows]
    vref = [float(sample(time, waves["vref"], row["d1"]) - sample(time, waves["vref"], row["d2"])) for row in rows]
    figures["vcm_bs_br_uv"] = 1e6 * signed_worst(vcm)
    figures["vref_d1_d2_uv"] = 1e6 * signed_worst(vref)
    return figures


def parser():
    parser = argparse.ArgumentParser(prog="measure.references")
    parser.add_argument("--file", default=None, help="waveform table, default $SIGNOFF_DIR/refs.dat")
    parser.add_argument("--prime", type=int, default=0, help="leading rows that are left out")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "refs.dat")

    def compute():
        time, waves = load(path, SIGNALS)
        return excursions(time, waves, args.prime)

    return print_figures("measure.references", compute)


if __name__ == "__main__":
    sys.exit(main())

"""Noise densities of frozen device copies from .noise runs, and the offsets they are read on."""

import math
from pathlib import Path

import numpy as np

from . import fit, spice

F_REF = fit.F_REF
N_TOTAL = 24
F_VCO = N_TOTAL * F_REF
F_CK = F_VCO / 4
BAND = (1e4, 50e6)
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)
BOLTZMANN = 1.380649e-23

WHITE = 1e9

NOISE_SPAN = "dec 1 1e3 1e10"
LOW_SPAN = "dec 5 1e3 1e9"
EDGE_SPAN = "dec 2 1e3 1e9"


class NoiseError(RuntimeError):
    pass


# frozen device copies

def frozen_copies(copies, output=True):
    """Deck lines for device copies, each a (device, voltages) pair; copy k's drain current is v(o_k)."""
    lines = []
    for k, (device, volts) in enumerate(copies):
        for terminal, value in zip("dgsb", volts):
            noise_input = " ac 1" if terminal == "g" else ""
            lines.append(f"v{terminal}_{k} {terminal}_{k} 0 dc {value:.6f}{noise_input}")
        lines.append(f"x{k} d_{k} g_{k} s_{k} b_{k} {device.model} {device.params}")
        if output:
            lines.append(f"h_{k} o_{k} 0 vd_{k} 1")
    return lines


def read_rows(text, key):
    """The numbers echoed on the lines that start with key, by the word that follows it."""
    rows = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if len(words) >= 2 and words[0] == key:
            try:
                rows[words[1]] = np.array([float(word) for word in words[2:]])
            except ValueError:
                raise NoiseError(f"garbled {key} line: {line[:80]!r}") from None
    return rows


def spectra_deck(setup, title, body, runs):
    """A deck that runs noise analyses and echoes each run's spectrum; runs are (key, output, input, span)."""
    control = ["set num_threads=1"]
    for key, output, source, span in runs:
        control += [f"noise v({output}) {source} {span}", "setplot noise1",
                    f'echo "spectrum {key} $&onoise_spectrum"', f'echo "frequency {key} $&frequency"', "destroy all"]
    return "\n".join([title, f".include {Path(setup['header']).resolve()}",
                      f".include {Path(setup['netlist']).resolve()}", *body,
                      ".control", *control, ".endc", ".end"]) + "\n"


def run_spectra(setup, title, body, runs, name):
    text = spice.run(spectra_deck(setup, title, body, runs), setup["folder"], name)
    return read_spectra(text, [key for key, *_ in runs], name)


def read_spectra(text, keys, name):
    """Power spectra (frequency, density) by key from a log of echoed noise densities."""
    spectra, frequencies = read_rows(text, "spectrum"), read_rows(text, "frequency")
    result = {}
    for key in keys:
        if key not in spectra or key not in frequencies or len(spectra[key]) != len(frequencies[key]):
            raise NoiseError(f"{name}: no spectrum {key} in the log")
        if not np.all(np.isfinite(spectra[key])) or np.any(spectra[key] < 0):
            raise NoiseError(f"{name}: spectrum {key} is not a noise density")
        result[key] = (frequencies[key], spectra[key] ** 2)
    return result


def at(frequency, spectrum, f):
    """A power spectrum interpolated on log scales."""
    floor = np.maximum(spectrum, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(floor)))

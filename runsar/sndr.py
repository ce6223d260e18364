"""Model bench: the block simulations, then the model's spectrum and linearity."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from runsar import blocks, frames, measure, model, usage
from runsar.rawfile import RawFileError

RECORD = 4096
TONE_TARGET = 1e6
AMPLITUDE_DBFS = -1.0


def setting():
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def parameters(parts):
    """The block figures as the model uses them, for the log and the datasheet."""
    figures = {
        "array_gain": parts.array.gain,
        "midscale_offset_mv": 1e3 * parts.array.midscale,
        "comparator_offset_mv": 1e3 * parts.comparator_offset,
        "comparator_noise_mv": 1e3 * parts.comparator_noise,
        "regeneration_tau_ps": 1e12 * parts.regeneration.tau,
        "decision_10mv_ns": 1e9 * parts.regeneration.delay,
        "integration_ns": 1e9 * parts.integration["time"],
    }
    for bit, weight in enumerate(parts.array.weights):
        figures[f"weight{bit}_lsb"] = weight / (frames.lsb() * 2 ** bit)
    if parts.sampler is not None:
        figures["top_noise_mv"] = 1e3 * parts.sampler.noise / parts.array.gain
        spreads = [np.ptp(delays) for side in (parts.sampler.delay_p, parts.sampler.delay_n)
                   for delays in side.values()]
        figures["sampler_delta_tau_ns"] = 1e9 * max(spreads)
        figures["sampler_tau_msb_ns"] = 1e9 * float(np.mean(parts.sampler.delay_p["7"]))
        # the held input lags the source by the plates' capacitance-weighted delay
        converter = model.Converter(parts, noise=False)
        weights = converter.plate_weights()
        delays = [np.mean((parts.sampler.delay_p[plate] + parts.sampler.delay_n[plate]) / 2)
                  for plate in blocks.PLATES]
        figures["sampler_delay_ns"] = 1e9 * float(np.dot(weights, delays))
        # an infinite time constant (top switches that hold nothing) shows as a residue of 1
        if math.isfinite(parts.sampler.top_tau):
            figures["top_tau_ns"] = 1e9 * parts.sampler.top_tau
        figures["top_residue"] = converter.reset_residue()
    return figures


def dynamic(parts, run_dir, seed_value):
    """The model's sine figures and static linearity; the spectrum and the
    linearity are also written to the run folder for the datasheet's plots."""
    converter = model.Converter(parts, seed=seed_value)
    tone = measure.coherent_tone(TONE_TARGET, model.SAMPLE_RATE, RECORD)
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * frames.corner_value("VREF")
    codes = model.sine_record(converter, RECORD, tone.frequency, amplitude)
    result = measure.spectrum(codes, model.SAMPLE_RATE, tone_bin=tone.bin, count=RECORD,
                              full_scale=model.MIDSCALE)
    linearity = measure.linearity(model.Converter(parts, noise=False).transitions(), frames.lsb())

    np.savetxt(run_dir / "model_spectrum.txt", np.column_stack((result.frequency, result.power_dbfs)),
               header="frequency_hz power_dbfs")
    np.savetxt(run_dir / "model_linearity.txt",
               np.column_stack((np.arange(model.CODES), linearity.inl, linearity.dnl)),
               header="code inl_lsb dnl_lsb")
    return {
        "sndr_db": result.sndr_db,
        "enob": result.enob,
        "sfdr_db": result.sfdr_db,
        "harmonic_order": result.harmonic_order,
        "harmonic_dbc": result.harmonic_dbc,
        "hd3_dbc": result.harmonics[3],
        "thd_db": result.thd_db,
        "tone_khz": tone.frequency / 1e3,
        "inl_lsb": abs(linearity.inl_worst),
        "dnl_lsb": abs(linearity.dnl_worst),
        "metastable_decisions": converter.metastable,
    }


def main():
    try:
        run_dir, header, netlist = setting()
        parts = blocks.simulate_blocks(run_dir, header, netlist)
        figures = parameters(parts)
        figures.update(dynamic(parts, run_dir, seed()))
        figures["cpu_s"] = usage.cpu_seconds()
    except (KeyError, ValueError, measure.MeasureError, RawFileError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

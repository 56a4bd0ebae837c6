"""The model's two command benches, as signoff runs them at a corner.

    python3 -m model model    the model against the transistors' VREF(T): agreement_mv
    python3 -m model yield    the model's Monte Carlo at the corner: yield_pct
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import bandgap, blocks, parameters

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 5000
BAND_PCT = 2.0


def nominal_vref(path=ROOT / "benches" / "nominal.sp"):
    """The recorded nominal VREF, from the line that every bench reads."""
    match = re.search(r"^\.param\s+vref_nominal\s*=\s*([0-9.eE+-]+)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise parameters.ParameterError(f"{path}: no '.param vref_nominal = value' line")
    return float(match.group(1))


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def model_bench(corner):
    path = blocks.parameters_for(corner, corner.folder / "parameters.txt", mismatch=False)
    values = parameters.read(path)
    core = bandgap.Core.from_parameters(values)
    model = bandgap.solve(core).vref

    temp, transistors = blocks.whole_circuit(corner)
    if len(temp) != len(core.temp_c) or np.any(np.abs(temp - core.temp_c) > 1e-6):
        raise blocks.BenchError("the whole circuit's sweep and the model's grid differ")
    nominal = nominal_vref()
    if np.max(np.abs(transistors - nominal)) > 0.1 * nominal:
        raise blocks.BenchError("the whole circuit left the 10% band around nominal VREF")

    difference, index = bandgap.largest_difference(model, transistors)
    at_27 = bandgap.nearest_index(core.temp_c, 27)
    noise = bandgap.Noise.from_parameters(values)
    density = bandgap.output_noise(core, noise, corner.temp)
    np.savetxt(corner.folder / "model_vref.txt", np.column_stack([core.temp_c, model, transistors]),
               header="temperature_C model_V transistors_V", fmt="%.9g")
    np.savetxt(corner.folder / "model_noise.txt", np.column_stack([noise.frequency, density]),
               header="frequency_Hz model_V_per_rtHz", fmt="%.6g")

    say("agreement_mv", 1e3 * difference, 4)
    say("agreement_temp_c", core.temp_c[index], 4)
    say("model_vref_27", model[at_27], 7)
    say("transistor_vref_27", transistors[at_27], 7)
    say("model_vn_uvrms", 1e6 * bandgap.integrated_noise(noise.frequency, density), 4)


def yield_bench(corner):
    if not corner.seed:
        raise blocks.BenchError("the yield runs on mismatch samples; SIGNOFF_SEED is not set")
    path = blocks.parameters_for(corner, corner.folder / "parameters.txt", mismatch=True)
    values = parameters.read(path, mismatch=True)
    core = bandgap.Core.from_parameters(values)
    mismatch = bandgap.Mismatch.from_parameters(values)
    noise = bandgap.Noise.from_parameters(values)
    noise_rms = bandgap.integrated_noise(noise.frequency, bandgap.output_noise(core, noise, corner.temp))
    nominal = nominal_vref()

    vref = bandgap.monte_carlo(core, mismatch, DRAWS, seed=int(corner.seed), noise_rms=noise_rms)
    deviation = 100 * (vref - nominal) / nominal
    per_temperature = bandgap.share_within(vref, nominal, BAND_PCT)
    worst_temperature = bandgap.lowest(per_temperature)
    largest = bandgap.signed_worst(deviation)
    np.savetxt(corner.folder / "yield_draws.txt", largest,
               header=f"largest deviation from nominal over temperature, %, {DRAWS} draws", fmt="%.5g")

    passed = int(np.count_nonzero(bandgap.within(vref, nominal, BAND_PCT)))
    say("yield_pct", bandgap.yield_pct(vref, nominal, BAND_PCT), 5)
    say("yield_low_pct", bandgap.yield_bounds(passed, DRAWS)[0], 5)
    say("draws", DRAWS)
    say("worst_temp_c", core.temp_c[worst_temperature], 4)
    say("worst_temp_yield_pct", per_temperature[worst_temperature], 5)
    say("worst_draw_pct", largest[bandgap.worst_draw(deviation)], 4)
    say("sigma_vref_27_mv", 1e3 * float(np.std(vref[:, bandgap.nearest_index(core.temp_c, 27)])), 4)
    say("sigma_offset_mv", 1e3 * float(np.mean(mismatch.offset)), 4)
    say("sigma_unit_pct", 100 * mismatch.unit, 4)


def main(argv):
    benches = {"model": model_bench, "yield": yield_bench}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m model {{{'|'.join(benches)}}}")
    try:
        benches[argv[1]](blocks.Corner.from_environment())
    except (blocks.BenchError, parameters.ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv)

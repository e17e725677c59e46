import sys

from hagro import model, model_bench, sim
from hagro.model import ModelError
from hagro.sim import SimulationError
from hagro.waveform import WaveformError


def main():
    try:
        runner = sim.Runner()
        # The steps are ratios of half periods, which both cells share, so cell 1 alone is run.
        _, params, coarse = model_bench.measure(runner, cells=(1,))
        step = model.max_step_ppm(params, coarse)
        dithered = model.dithered_ppm(params, coarse)
    except (SimulationError, WaveformError, ModelError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    sim.figure("coarse_code", coarse)
    sim.figure("alpha_0", params.alpha[0])
    sim.figure("alpha_255", params.alpha[255])
    sim.figure("max_step_ppm", step)
    sim.figure("dithered_ppm", dithered)
    return 0


if __name__ == "__main__":
    sys.exit(main())

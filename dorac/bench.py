import importlib
import sys

from dorac.spice import Simulator, print_figures

BENCHES = {
    "ring": "dorac.ring",
    "ring_alone": "dorac.ring_alone",
    "pump": "dorac.pump",
    "sector": "dorac.sector",
    "dividers": "dorac.dividers",
    "model": "dorac.characterise",
    "loop": "dorac.loop",
    "loop_long": "dorac.loop_long",
    "loop_whole": "dorac.loop_whole",
    "acquisition": "dorac.acquisition",
    "sector_modes": "dorac.sector_modes",
    "sector_resonance": "dorac.sector_resonance",
    "sector_mode_change": "dorac.mode_change",
    "modes_loop": "dorac.modes_loop",
    "ripple_split": "dorac.ripple_split",
    "wake": "dorac.wake_alone",
    "relock_whole": "dorac.relock_whole",
    "relock_ready": "dorac.relock_whole:measure_ready",
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python -m dorac.bench " + "|".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[1]
    sim = Simulator.from_environment()
    module, _, function = BENCHES[name].partition(":")
    figures = getattr(importlib.import_module(module), function or "measure")(sim)
    print_figures(name, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

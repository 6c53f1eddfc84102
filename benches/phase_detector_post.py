import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import detector  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
FAILED = 1e6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, wave = load_wrdata(folder / "detector.txt", ["tap0", "tap16", "early", "clk_dll", "vdda"])
        vdd = float(wave["vdda"].mean())
        found = detector.decisions(time, wave["tap0"], wave["tap16"], wave["early"], vdd, PERIOD)
        offset_ps = abs(detector.offset(found)) * 1e12
        resolve_ps = detector.resolve_time(found, 2e-12) * 1e12
        settle_ps = detector.worst_settle(found, 2.5e-12) * 1e12
        clock_edges = crossings(time, wave["clk_dll"], vdd / 2)
        clock_to_early_ps = detector.clock_to_early(found, clock_edges) * 1e12
    except (OSError, ValueError) as error:
        print(f"phase_detector_post: {error}", file=sys.stderr)
        print(f"offset_ps = {FAILED}")
        print(f"resolve_ps = {FAILED}")
        print(f"settle_ps = {FAILED}")
        print(f"clock_to_early_ps = {-FAILED}")
        return 1
    for decision in found:
        print(f"decision skew_ps {decision.skew * 1e12:+.2f} early {decision.early}")
    print(f"offset_ps = {offset_ps:.3f}")
    print(f"resolve_ps = {resolve_ps:.1f}")
    print(f"settle_ps = {settle_ps:.1f}")
    print(f"clock_to_early_ps = {clock_to_early_ps:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

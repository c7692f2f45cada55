import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402


def test_check_windows_stay_in_the_lock_range_at_many_zone_phases():
    for stage_ps in (7.0, 10.0, 12.0, 13.5, 14.5):
        windows = bench.check_windows(stage_ps)
        assert len(windows) == 20
        assert windows == sorted(windows)
        assert bench.COMPOSED_FROM_PS < windows[0] and windows[-1] < bench.COMPOSED_TO_PS
        zone = stage_ps / 4
        phases = {int(4 * (window % zone) / zone) for window in windows}
        assert phases == {0, 1, 2, 3}

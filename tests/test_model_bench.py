import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def test_macro_levels_stop_at_the_first_level_past_the_models_compression_point():
    assert model.macro_levels(-0.57) == [-16, -12, -4, -2, 0]
    assert model.macro_levels(1.42) == [-16, -12, -4, -2, 0, 1, 2]
    assert model.macro_levels(1.5) == [-16, -12, -4, -2, 0, 1, 2]
    assert model.macro_levels(1.6) == [-16, -12, -4, -2, 0, 1, 2, 3]


def test_macro_levels_keep_three_levels_and_end_at_the_top():
    assert model.macro_levels(-30.0) == [-16, -12, -4]
    assert model.macro_levels(9.0) == list(model.MACRO_LEVELS_DBM)

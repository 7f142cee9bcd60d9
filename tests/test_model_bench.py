# ============================================================================
# test_model_bench.py     model bench decks against the channel
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The grid deck runs the data path at the top level, with one enable and
# ground in place of the subcircuit's pins.
PINS = {"vss": "0", "en_bias": "en", "en_sensor": "en", "en_opamp": "en"}


def elements(path, wanted):
    """Blocks and wire loads by name, as (nodes and value or block)."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith(wanted):
            continue
        name = words[0].lower().replace("_", "")
        found[name] = tuple(PINS.get(word.lower(), word.lower()) for word in words[1:])
    return found


def test_grid_deck_holds_the_channel_data_path():
    channel = elements("circuits/anslim.sp", ("xbias", "xcell", "xout", "cw_"))
    grid = elements("model/grid.sp", ("xbias", "xcell", "xout", "cw"))
    assert grid == channel

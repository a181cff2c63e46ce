# ---------------------------------------------------------------------------
# test_kit.py   values that ngspice prints and their reading
# ---------------------------------------------------------------------------

import re

import pytest

from seawall.kit import KitError, run_ngspice

PRINTING_DECK = """* printed values
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
{lines}
.endc
.end
"""


def deck(*lines):
    return PRINTING_DECK.format(lines="\n".join(lines))


# ---------------------------------------------------------------------------
# Names printed once
# ---------------------------------------------------------------------------

def test_each_name_read_once(tmp_path):
    values = run_ngspice(deck('echo "vgs1 = 0.55"', 'echo "vgs3 = 0.61"', "let current = -i(V1)", "print current"),
                         tmp_path, ("vgs1", "vgs3", "current"))

    assert values == {"vgs1": 0.55, "vgs3": 0.61, "current": pytest.approx(1e-3, rel=1e-9)}


# ---------------------------------------------------------------------------
# Names printed twice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lines", [
    ('echo "vgs1 = 0.5"', 'echo "vgs1 = 0.6"'),
    ('echo "vgs1 = 0.6"', 'echo "vgs1 = 0.5"'),
    ('echo "vgs1 = 0.5"', 'echo "vgs3 = 0.7"', 'echo "vgs1 = 0.5"'),
    ("let vgs1 = v(a)", "print vgs1", "print vgs1"),
], ids=["rising", "falling", "equal_apart", "printed_vector"])
def test_name_printed_twice_fails(tmp_path, lines):
    with pytest.raises(KitError, match=rf"^{re.escape(str(tmp_path))}: ngspice printed vgs1 twice$"):
        run_ngspice(deck(*lines), tmp_path, ("vgs1",))


def test_name_printed_twice_fails_when_not_expected(tmp_path):
    with pytest.raises(KitError, match="ngspice printed spare twice"):
        run_ngspice(deck('echo "vgs1 = 0.5"', 'echo "spare = 1"', 'echo "spare = 2"'), tmp_path, ("vgs1",))

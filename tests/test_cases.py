"""Generated case tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SP_CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")
NOT_GENERATED = {"README.md", "generate.py", "sp_tt_first_cut.dat"} | {
    f"sp_{corner}_extracted.s2p" for corner in SP_CORNERS
}
GENERATED = sorted(path.name for path in CASES.iterdir() if path.is_file() and path.name not in NOT_GENERATED)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    result = subprocess.run([sys.executable, str(CASES / "generate.py"), str(folder)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout.splitlines()


def words_match(written, committed):
    if written == committed:
        return True
    try:
        return math.isclose(float(written), float(committed), rel_tol=1e-9, abs_tol=1e-300)
    except ValueError:
        return False


def test_generator_writes_every_committed_case(generated):
    folder, progress = generated
    written = sorted(path.name for path in folder.iterdir())
    assert written == GENERATED

    # check one progress line per file
    assert len(progress) == len(written)
    assert sorted(line.split()[2].rstrip(",") for line in progress) == written
    assert all(line.startswith("generate: wrote ") for line in progress)


@pytest.mark.parametrize("name", GENERATED)
def test_committed_case_matches_its_generator(generated, name):
    folder, _ = generated
    written = (folder / name).read_text().splitlines()
    committed = (CASES / name).read_text().splitlines()
    assert len(written) == len(committed)

    # compare word by word, numbers within rounding
    for number, (line, expected) in enumerate(zip(written, committed), start=1):
        words, expected_words = line.split(), expected.split()
        assert len(words) == len(expected_words), f"{name} line {number}"
        assert all(words_match(word, other) for word, other in zip(words, expected_words)), f"{name} line {number}"

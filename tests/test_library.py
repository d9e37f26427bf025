"""Cell list tests"""

import pytest

from cotally import library
from cotally.library import LibraryError


def edited_copy(tmp_path, old, new):
    text = library.LIBRARY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_library_loads():
    cells = library.load()
    assert {"cot_inv_1", "cot_tap", "cot_maj3_1"} <= set(cells)


def test_committed_chain_depth_matches_network():
    cell = library.load()["cot_maj3_1"]
    assert cell.chain_depth == cell.network().depth == 3


def test_wrong_chain_depth_fails(tmp_path):
    path = edited_copy(tmp_path, "chain_depth = 3\n", "chain_depth = 2\n")
    with pytest.raises(LibraryError, match=r"cot_maj3_1\.chain_depth is 2, but its network chains 3"):
        library.load(path)


def test_name_without_cot_prefix_fails(tmp_path):
    path = edited_copy(tmp_path, "[cot_tap]\n", "[tap]\n")
    with pytest.raises(LibraryError, match="cell tap must start with cot_"):
        library.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibraryError, match="no such cell list"):
        library.load(tmp_path / "absent.toml")


# Multiplexer counts

def test_th35_depth_and_multiplexers_match_library():
    cell = library.load()["cot_th35_1"]
    network = cell.network()
    assert cell.chain_depth == network.depth == 5
    assert cell.multiplexers == len(network.muxes("p")) == len(network.muxes("q")) == 9


def test_wrong_multiplexer_count_fails(tmp_path):
    path = edited_copy(tmp_path, "multiplexers = 9\n", "multiplexers = 8\n")
    with pytest.raises(LibraryError, match=r"cot_th35_1\.multiplexers is 8, but its network has 9 a rail"):
        library.load(path)

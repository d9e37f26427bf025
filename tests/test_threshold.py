"""Threshold network tests"""

import pytest

from cotally import threshold
from cotally.threshold import VectorError, build, parse_vector

VECTORS = ["[1,1,1;2]", "[1,1,1,1,1;3]", "[1,1,2,3,5;5]"]


def expected(weights, threshold, bits):
    return int(sum(weight for weight, bit in zip(weights, bits) if bit) >= threshold)


# Logic of both rails

@pytest.mark.parametrize("vector", VECTORS)
def test_p_rail_is_threshold_function_on_every_pattern(vector):
    weights, threshold = parse_vector(vector)
    network = build(weights, threshold)
    for bits in network.patterns():
        assert network.evaluate(bits, "p") == expected(weights, threshold, bits), bits


@pytest.mark.parametrize("vector", VECTORS)
def test_q_rail_is_complement_of_p_rail_on_every_pattern(vector):
    network = build(*parse_vector(vector))
    for bits in network.patterns():
        assert network.evaluate(bits, "q") == 1 - network.evaluate(bits, "p"), bits


@pytest.mark.parametrize("vector", VECTORS)
def test_patterns_cover_every_input_combination(vector):
    network = build(*parse_vector(vector))
    assert len(set(network.patterns())) == 2 ** network.inputs


# Size and depth

@pytest.mark.parametrize("vector, count", [("[1,1,1;2]", 4), ("[1,1,1,1,1;3]", 9)])
@pytest.mark.parametrize("rail", ["p", "q"])
def test_multiplexer_count_per_rail(vector, count, rail):
    assert len(build(*parse_vector(vector)).muxes(rail)) == count


@pytest.mark.parametrize("vector", VECTORS)
def test_depth_equals_input_count(vector):
    weights, threshold = parse_vector(vector)
    network = build(weights, threshold)
    assert network.inputs == len(weights)
    assert network.depth == len(weights)


# Bad weights and thresholds

def test_zero_weight_fails():
    with pytest.raises(VectorError, match=r"w2 = 0 .*at least 1"):
        build([1, 0, 1], 1)


def test_negative_weight_fails():
    with pytest.raises(VectorError, match=r"w3 = -1 .*at least 1"):
        build([1, 1, -1], 1)


def test_empty_vector_fails():
    with pytest.raises(VectorError, match="no weights"):
        build([], 1)


def test_parsed_empty_vector_fails():
    with pytest.raises(VectorError, match="no weights"):
        build(*parse_vector("[;1]"))


def test_threshold_equal_to_weight_sum_builds():
    network = build([1, 1, 1], 3)
    assert network.evaluate((1, 1, 1)) == 1
    assert network.evaluate((1, 1, 0)) == 0


def test_threshold_above_weight_sum_fails():
    with pytest.raises(VectorError, match="above the weight sum 3"):
        build([1, 1, 1], 4)


def test_threshold_of_one_builds():
    network = build([1, 1, 1], 1)
    assert network.evaluate((0, 0, 1)) == 1
    assert network.evaluate((0, 0, 0)) == 0


def test_threshold_below_one_fails():
    with pytest.raises(VectorError, match="below 1"):
        build([1, 1, 1], 0)


# Vector text

def test_parse_vector_reads_weights_and_threshold():
    assert parse_vector(" [1,1,2,3,5;5] ") == ((1, 1, 2, 3, 5), 5)


@pytest.mark.parametrize("text", ["1,1;2", "[1,1,2]", "[1,1;2;3]", "[]"])
def test_parse_vector_without_brackets_and_one_semicolon_fails(text):
    with pytest.raises(VectorError, match=r"must read \[w1,...,wn;T\]"):
        parse_vector(text)


@pytest.mark.parametrize("text", ["[1,a;2]", "[1,1;b]", "[1,1.5;2]"])
def test_parse_vector_with_a_non_integer_fails(text):
    with pytest.raises(VectorError, match="not a whole number"):
        parse_vector(text)


# XOR2 network

@pytest.mark.parametrize("bits", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_xor_network_gives_xor_and_xnor(bits):
    network = threshold.xor2()
    a, b = bits
    assert network.evaluate(bits, "p") == (a != b)
    assert network.evaluate(bits, "q") == (a == b)


def test_xor_network_gates_its_first_column_from_the_supplies():
    first = [mux for mux in threshold.xor2().muxes("p") if mux.column == 1]
    assert [(mux.input_on, mux.input_off) for mux in first] == [("VDD", "VSS")]

import pytest

from sectick import model_bench

KEYS = [(j, k) for j in range(8) for k in range(1, 9)]


def test_edge_rms_of_a_common_shift():
    model = {key: 100.0 + 500 * key[1] - 62.5 * key[0] for key in KEYS}
    moved = {key: value + 3.0 for key, value in model.items()}
    assert model_bench.edge_rms(model, moved) == pytest.approx(3.0)
    assert model_bench.edge_rms(moved, model) == pytest.approx(3.0)


def test_edge_rms_across_the_wrap():
    model = {key: 3999.0 for key in KEYS}
    circuit = {key: 1.0 for key in KEYS}
    assert model_bench.edge_rms(model, circuit) == pytest.approx(2.0)


def test_edge_rms_of_one_edge_off():
    model = {key: 1000.0 for key in KEYS}
    circuit = dict(model)
    circuit[(3, 4)] = 1064.0
    assert model_bench.edge_rms(model, circuit) == pytest.approx(8.0)


def test_edge_rms_refuses_other_keys():
    model = {key: 0.0 for key in KEYS}
    with pytest.raises(ValueError):
        model_bench.edge_rms(model, {key: 0.0 for key in KEYS[:-1]})


RUN = """code 1 9
code 2 10
code 3 9
code 4 10
code 5 10
code 6 10
code 7 8
passes 15
setting 1
status {status}
""" + "".join(f"edge {j} {k} {100.0 * k:.2f}\n" for j, k in KEYS)


def test_model_run_read_back():
    codes, passes, status, edges = model_bench.parse_model_run(RUN.format(status="ok"))
    assert codes == [9, 10, 9, 10, 10, 10, 8]
    assert passes == 15
    assert status == "ok"
    assert edges[(7, 8)] == pytest.approx(800.0)


def test_model_run_saturated_is_read_as_such():
    _, _, status, _ = model_bench.parse_model_run(RUN.format(status="saturated"))
    assert status == "saturated"


def test_model_run_without_status_fails():
    with pytest.raises(ValueError):
        model_bench.parse_model_run(RUN.replace("status {status}\n", ""))


def test_model_run_missing_edges_fail():
    text = RUN.format(status="ok").replace("edge 0 1 100.00\n", "")
    with pytest.raises(ValueError):
        model_bench.parse_model_run(text)

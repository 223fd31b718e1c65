import numpy as np
import pytest

from forhold import tables


def test_measures_keeps_only_the_named_lines():
    output = "\n".join([
        "tf_w50c2             =  2.931e-11 targ=  2.5e-10 trig=  2.2e-10",
        "tr_w50c2 = 2.718e-11",
        "supply_avg = -1e-3",
        "Error: measure tr_w100c5 failed",
    ])
    assert tables.measures(output, ("tf_", "tr_")) == {"tf_w50c2": 2.931e-11, "tr_w50c2": 2.718e-11}


def test_measures_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        tables.measures("tf_w50c2 = fast", ("tf_",))


def test_read_wrdata_takes_one_scale_and_every_vector(tmp_path):
    path = tmp_path / "sweep.txt"
    scale = np.array([0.0, 0.5, 1.0])
    np.savetxt(path, np.column_stack([scale, scale * 2, scale, scale * 3]))
    data = tables.read_wrdata(path, ["ids", "gm"])
    assert list(data["scale"]) == [0.0, 0.5, 1.0]
    assert list(data["ids"]) == [0.0, 1.0, 2.0]
    assert list(data["gm"]) == [0.0, 1.5, 3.0]


def test_diffusion_of_a_two_micron_device():
    assert tables.diffusion(2.0) == "as=0.68p ad=0.68p ps=4.68u pd=4.68u"

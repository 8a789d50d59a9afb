import pytest

from liberty_tables import arc_table, parse

GOOD = """/* a probe library */
library (probe) {
  capacitive_load_unit (1, pf);
  cell (probe_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "1.5, 2.5", \\
            "3.5, -4.5e-1" \\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
"""


def write(tmp_path, text):
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


def test_good_tables_read(tmp_path):
    path = write(tmp_path, GOOD)
    index_1, index_2, values = arc_table(path, "probe_inv_1", "Y", "A", "cell_rise", "combinational")
    assert index_1 == [0.1, 0.2] and index_2 == [0.01, 0.02]
    assert values == [[1.5, 2.5], [3.5, -0.45]]
    assert arc_table(path, "probe_inv_1", "Y", "A", "fall_power", power=True)[2][1][0] == 0.3


@pytest.mark.parametrize("old, new, message", [
    ('"3.5, -4.5e-1"', '"3.5, nan"', "not a finite number"),
    ('"3.5, -4.5e-1"', '"3.5, inf"', "not a finite number"),
    ('"3.5, -4.5e-1"', '"3.5, 1e999"', "not a finite number"),
    ('"3.5, -4.5e-1"', '"3.5, 4,5"', "do not fit"),
    ('"3.5, -4.5e-1"', '"3.5"', "do not fit"),
    ("related_pin : \"A\";\n        timing_type", "related_pin : \"A\"\n        timing_type", "expected ;"),
    ("  }\n}\n", "  }\n", "ends inside a group"),
    ('index_2 ("0.01, 0.02");\n          values ( \\', 'values ( \\', "no index_2"),
    ("/* a probe library */", "/* a probe library", "cannot read"),
])
def test_garbled_text_fails(tmp_path, old, new, message):
    assert old in GOOD
    path = write(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        arc_table(path, "probe_inv_1", "Y", "A", "cell_rise", "combinational")


def test_missing_parts_fail(tmp_path):
    path = write(tmp_path, GOOD)
    with pytest.raises(ValueError, match="0 cells probe_buf_1"):
        arc_table(path, "probe_buf_1", "Y", "A", "cell_rise")
    with pytest.raises(ValueError, match="0 arcs"):
        arc_table(path, "probe_inv_1", "Y", "B", "cell_rise")
    with pytest.raises(ValueError, match="0 tables cell_fall"):
        arc_table(path, "probe_inv_1", "Y", "A", "cell_fall")
    with pytest.raises(FileNotFoundError):
        arc_table(tmp_path / "absent.lib", "probe_inv_1", "Y", "A", "cell_rise")
    with pytest.raises(ValueError, match="text after the library group"):
        parse(GOOD + "library (second) { }\n")

import re
import subprocess

import pytest

from hilint import liberty, verilog
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "prog4"


@pytest.fixture
def case_lib(tmp_path):
    return liberty.write(CASES / "results.json", tmp_path / "lib")


def model(lib, out):
    (path,) = verilog.write(lib, out)
    return path.read_text()


# SPECIFY

def test_a_path_per_code_and_the_slowest_by_default(case_lib, tmp_path):
    text = model(case_lib, tmp_path / "v")
    # at the second index code c gives 0.31 + 0.02 c ns on the rise and 0.41 + 0.05 c on the fall
    paths = [line.strip() for line in text.splitlines() if "=>" in line]
    assert paths == [
        "ifnone (A => X) = (0.370, 0.560);",
        "if (S1 == 1'b0 && S0 == 1'b0) (A => X) = (0.310, 0.410);",
        "if (S1 == 1'b0 && S0 == 1'b1) (A => X) = (0.330, 0.460);",
        "if (S1 == 1'b1 && S0 == 1'b0) (A => X) = (0.350, 0.510);",
        "if (S1 == 1'b1 && S0 == 1'b1) (A => X) = (0.370, 0.560);",
    ]
    assert "module hidly_prog4 (A, S0, S1, X);" in text
    assert "  input S0;\n  input S1;\n  output X;\n  assign X = A;\n" in text


def test_each_path_is_its_liberty_entry(case_lib, tmp_path):
    text = model(case_lib, tmp_path / "v")
    written = re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text)
    expected = []
    for timing in liberty.parse(case_lib).one("cell", "hidly_prog4").one("pin", "X").all("timing"):
        rise = liberty.table(timing.one("cell_rise"), case_lib)[2][1][1]
        fall = liberty.table(timing.one("cell_fall"), case_lib)[2][1][1]
        expected.append(("A", "X", f"{rise:.3f}", f"{fall:.3f}"))
    assert written == expected


def test_each_code_delays_x_by_its_own_path(case_lib, tmp_path):
    model(case_lib, tmp_path / "v")
    bench = tmp_path / "bench.v"
    # A rises at 10 ns and falls at 20 ns in each code in turn, one code every 40 ns
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg a = 0, s0 = 0, s1 = 0;
  wire x;
  integer code;
  hidly_prog4 dut (.A(a), .S0(s0), .S1(s1), .X(x));
  initial begin
    for (code = 0; code < 4; code = code + 1) begin
      {s1, s0} = code;
      #10 a = 1;
      #10 a = 0;
      #20;
    end
    $finish;
  end
  always @(x) $display("x %0d %0t", x, $realtime);
endmodule
""")
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench),
                               str(tmp_path / "v" / "hidly_prog4.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    edges = [(int(level), int(time)) for level, time in re.findall(r"^x (\d) (\d+)$", run.stdout, re.M)]
    expected = []
    for code in range(4):
        start = 40000 * code
        expected += [(1, start + 10000 + 310 + 20 * code), (0, start + 20000 + 410 + 50 * code)]
    assert edges[-8:] == expected


# FAILURES

def edited(case_lib, old, new):
    text = case_lib.read_text()
    assert old in text
    case_lib.write_text(text.replace(old, new, 1))
    return case_lib


def test_garbled_when_fails(case_lib, tmp_path):
    lib = edited(case_lib, 'when : "!S1&S0";\n        sdf_cond', 'when : "!S1&&S0";\n        sdf_cond')
    with pytest.raises(liberty.LibertyError, match=r"hidly_prog4 A to X: cannot read when '!S1&&S0'"):
        verilog.write(lib, tmp_path / "v")


def test_a_missing_code_fails(case_lib, tmp_path):
    lib = edited(case_lib, 'when : "S1&!S0";\n        sdf_cond : "S1 == 1\'b1 && S0 == 1\'b0"',
                 'when : "!S1&S0";\n        sdf_cond : "S1 == 1\'b0 && S0 == 1\'b1"')
    with pytest.raises(liberty.LibertyError, match="A to X has 2 arcs when !S1&S0, not one"):
        verilog.write(lib, tmp_path / "v")


def test_sdf_cond_that_is_not_the_when_fails(case_lib, tmp_path):
    lib = edited(case_lib, 'sdf_cond : "S1 == 1\'b0 && S0 == 1\'b1"', 'sdf_cond : "S1 == 1\'b1 && S0 == 1\'b0"')
    with pytest.raises(liberty.LibertyError, match=r"sdf_cond .* is not that of when '!S1&S0'"):
        verilog.write(lib, tmp_path / "v")

"""The FSM's RTL against the Python reference in Icarus alone: a comparator table from the formula."""

import shutil
import subprocess

import pytest

from rodoc import cosim, search

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def table(params):
    """cmp of each quadrant, code and swap as the formula gives it, 104 bits (index 26*q + 2*code + swap)."""
    bits = [
        int(cosim.target(params, q, code, swap) > 0)
        for q in range(4)
        for code in range(search.CODES)
        for swap in (0, 1)
    ]
    return "".join(str(b) for b in reversed(bits))


def bench(sets, stuck):
    lines = ["`timescale 1ns/1ps", "module tb;", "    logic clk = 0, rst_n = 0, start = 0, bias_ok = 0;"]
    lines.append("    always #5 clk = ~clk;")
    for i, params in enumerate(sets):
        lines += [
            f"    wire [31:0] low{i}; wire [19:0] high{i}; logic cmp{i};",
            f"    wire [47:0] cal{i} = {{high{i}[15:0], low{i}}};",
            f"    fsm_pair #(.ID({i}), .SETTLE_CLOCKS(8)) p{i} (.clk(clk), .rst_n(rst_n), .start(start),",
            f"        .bias_ok(bias_ok), .cmp(cmp{i}), .low(low{i}), .high(high{i}));",
        ]
        if stuck[i] is not None:
            lines.append(f"    assign cmp{i} = 1'b{stuck[i]};")
            continue
        # the watched quadrant's code counted on its pins, swap from high[18], sel from high[17:16]
        lines += [
            f"    wire [103:0] table{i} = 104'b{table(params)};",
            f"    always @(negedge clk) begin : comparator{i}",
            "        int q, code;",
            f"        q = high{i}[17:16];",
            "        code = 0;",
            f"        for (int b = 0; b < 12; b++) code += cal{i}[12 * q + b];",
            f"        cmp{i} = table{i}[26 * q + 2 * code + high{i}[18]];",
            "    end",
        ]
    lines += [
        "    initial begin",
        "        #12 rst_n = 1; #10 bias_ok = 1; #10 start = 1; #20 start = 0;",
        "        #4000 $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def run(tmp_path, sets, stuck=None):
    stuck = stuck or [None] * len(sets)
    (tmp_path / "tb.sv").write_text(bench(sets, stuck))
    vvp = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb", "-o", str(vvp), str(tmp_path / "tb.sv"), str(cosim.PAIR), str(cosim.RTL)],
        check=True,
    )
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    return cosim.read(out, len(sets), 1.2, measured=False)


def compare(results, sets, stuck=None):
    stuck = stuck or [None] * len(sets)
    for result, params, level in zip(results, sets, stuck):
        reference = cosim.expected(params, level)
        assert result.codes == [r.code for r in reference]
        assert result.first == [r.first.code for r in reference]
        assert result.second == [r.second.code for r in reference]
        assert result.range_end == [r.range_end for r in reference]
        assert result.done_ns - result.det_en_ns == pytest.approx(cosim.CLOCK_NS * 8 * 33)


def test_random_sets_follow_the_reference(tmp_path):
    sets = cosim.random_sets(150, seed=11, spread=2.0)
    results = run(tmp_path, sets)
    compare(results, sets)
    kept = {code for result in results for code in result.codes}
    assert kept == set(range(search.CODES))


def test_stuck_comparator(tmp_path):
    sets = [{}, {}]
    compare(run(tmp_path, sets, stuck=[0, 1]), sets, stuck=[0, 1])

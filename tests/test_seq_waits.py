"""Sequencer waits"""
import shutil
import subprocess
from pathlib import Path

import pytest

SEQ = Path(__file__).resolve().parent.parent / "rtl" / "seq.sv"

BENCH = """\
module seq_waits_bench;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ring_en;
    int   edges = 0;

    seq #(.BIAS_WAIT(BIAS_WAIT)) u_seq (
        .clk(clk), .rst_n(rst_n), .dir(1'b1), .vwin_lo(1'b0), .vwin_hi(1'b0), .ref_lost(1'b0),
        .relock_off(1'b0), .restart(1'b0), .band(4'd0), .search_done(1'b0), .search_fail(1'b0),
        .lock(1'b0), .lost(1'b0), .stalled(1'b0), .ring_en(ring_en), .ring_alt(), .cp_hold(),
        .search_start(), .step_up(), .step_down(), .track_en(), .dir_fault(), .cal_fail(), .tries(),
        .trips(), .state_code()
    );

    always #5 clk = ~clk;

    // count clk edges from the release to ring_en
    initial begin
        #12 rst_n = 1'b1;
        while (!ring_en && edges < 4096) begin
            @(posedge clk);
            edges++;
            #1;
        end
        $display("ring_en after %0d edges", edges);
        $finish;
    end
endmodule
"""


def iverilog() -> str:
    path = shutil.which("iverilog")
    assert path, "iverilog is not installed"
    return path


def elaborate(tmp_path: Path, parameters: dict[str, int]) -> subprocess.CompletedProcess:
    options = [f"-Pseq.{name}={value}" for name, value in parameters.items()]
    print(f"elaborating seq with {parameters or 'its defaults'}", flush=True)
    return subprocess.run([iverilog(), "-g2012", "-s", "seq", *options, "-o", str(tmp_path / "seq.vvp"),
                           str(SEQ)], capture_output=True, text=True, timeout=60)


def test_defaults_elaborate(tmp_path):
    result = elaborate(tmp_path, {})
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, value, message", [
    ("BIAS_WAIT", 0, "BIAS_WAIT must be at least 1"),
    ("RING_WAIT", 0, "RING_WAIT must be at least 1"),
    ("RING_OFF", -1, "RING_OFF must be at least 1"),
    ("SETTLE", 0, "SETTLE must be at least 1"),
    ("START_TRIES", 8, "START_TRIES must be 1 to 7"),
    ("MAX_TRIPS", 8, "MAX_TRIPS must be 0 to 7"),
])
def test_a_bad_parameter_stops_elaboration(tmp_path, name, value, message):
    result = elaborate(tmp_path, {name: value})
    print(result.stderr.strip(), flush=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("bias_wait", [1, 8, 255, 256, 286, 1025])
def test_bias_wait_holds_the_ring_off_for_every_cycle(tmp_path, bias_wait):
    # an 8-bit timer would have let the ring start after 30 edges on a wait of 286
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.replace("BIAS_WAIT(BIAS_WAIT)", f"BIAS_WAIT({bias_wait})"))
    build = subprocess.run([iverilog(), "-g2012", "-s", "seq_waits_bench", "-o", str(tmp_path / "bench.vvp"),
                            str(bench), str(SEQ)], capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([shutil.which("vvp") or "vvp", "-n", str(tmp_path / "bench.vvp")],
                         capture_output=True, text=True, timeout=60)
    print(f"BIAS_WAIT {bias_wait}: {run.stdout.strip()}", flush=True)
    assert f"ring_en after {bias_wait} edges" in run.stdout

"""Screen wrapper and sequencer in Icarus around an ideal memory"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "screen"))
import screen  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "screen" / "memory_tb.sv"


def test_wrapper_logs_what_the_sequencer_finds(tmp_path):
    vvp = tmp_path / "memory_tb.vvp"
    sources = [str(BENCH), str(screen.WRAPPER), str(screen.SEQUENCER)]
    print("compiling", " ".join(sources))
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "memory_tb"] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert "time-out" not in result.stdout
    log = "\n".join(line for line in result.stdout.splitlines() if line.startswith("screen "))
    columns, reads, done = screen.read_log(log)
    print(f"done at {done * 1e6:.3f} us, {len(reads)} reads")

    # one pass over taps 13, 14, 12, 15: stored 0s of column 3 fail from 14 up, stored 1s of column 9 at 12
    assert [read["tap"] for read in reads] == [tap for tap in (13, 14, 12, 15) for _ in range(16)]
    assert columns[3] == (14, 16)
    assert columns[9] == (16, 12)
    assert all(columns[c] == (16, 16) for c in range(16) if c not in (3, 9))
    failures = screen.read_failures(0, reads)
    assert {(tap, column) for tap, _, column, _ in failures} == {(14, 3), (15, 3), (12, 9)}
    assert len(failures) == 8 + 8 + 8

    # the run ends within the bound that the transistor run gives ngspice
    assert done < 1.1 * screen.clocks_needed(128, [13, 14, 12, 15], [0]) * screen.CLOCK

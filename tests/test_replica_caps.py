"""The summing-path replicas of benches/ccca_charge.sp against the extraction."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "replica_caps.py"


def run(netlist):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist)],
                          capture_output=True, text=True)


def test_bench_replicas_match_the_drawn_ccca():
    netlist = ROOT / "build" / "extracted" / "gostrel_ccca_named.spice"
    assert netlist.exists(), "build/extracted is missing: run make ccca-extracted"
    result = run(netlist)
    assert result.returncode == 0, result.stderr
    bench = (ROOT / "benches" / "ccca_charge.sp").read_text()
    blocks = result.stdout.strip().split("\n\n")
    assert len(blocks) == 2
    for block in blocks:
        assert block in bench, "benches/ccca_charge.sp holds stale replicas: " + block.splitlines()[0]


def test_netlist_without_inner_nodes_is_refused():
    result = run(ROOT / "tests" / "cases" / "replica_no_inner.spice")
    assert result.returncode != 0
    assert "no capacitor on biasa1" in result.stderr

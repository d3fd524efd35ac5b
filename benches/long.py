import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lsp.bench import environment, long_runs, mismatch_sample, refusal
from lsp.session import error_lines

# cost of one corner, from the runs noted in doc/failures.md
DECKS = {
    "ten_khz": ("benches/ten_khz.sp", "benches/ten_khz_post.py", "several hundred us of the whole macro, "
                "over an hour by the cost of the macro bench (not run on this circuit)"),
}


def compose(deck_text, header, netlist):
    """The deck on the sign-off tool's header and netlist, with one ngspice thread."""
    text = deck_text.replace("$ROOT", str(ROOT))
    if ".control" not in text:
        raise ValueError("the deck has no control section")
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    sys.stdout.reconfigure(line_buffering=True)
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        print(f"usage: long.py {'|'.join(DECKS)}")
        return 2
    name = sys.argv[1]
    deck, post, cost = DECKS[name]
    if mismatch_sample() is not None or not long_runs():
        print(refusal(name, cost))
        return 1

    folder, header, netlist, _ = environment()
    run = folder / "run_long.sp"
    run.write_text(compose((ROOT / deck).read_text(), header, netlist))
    with open(folder / "ngspice.log", "w") as log:
        # the harness includes the levels above the cells through $ROOT
        status = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(ROOT))).returncode
    errors = error_lines((folder / "ngspice.log").read_text(errors="replace").splitlines())
    if status != 0 or errors:
        print(f"{name}: ngspice exited with {status}" + "".join(f"\n{line}" for line in errors[:5]))
        return 1
    return subprocess.run([sys.executable, str(ROOT / post)], cwd=folder).returncode


if __name__ == "__main__":
    sys.exit(main())

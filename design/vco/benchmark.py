"""Sizer against tuning bench"""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build/extracted/vco_merged.spice"
SIZE = [sys.executable, "-m", "furlong", "size", "design/vco/target.toml", "--output", "build/benchmark/sizing.json"]
TUNING = ["signoff", "sim", "signoff/vco.toml", "tuning", "--corner", "tt", "--at", "temp=27", "--samples", "0",
          "-j", "1", "--out", "build/benchmark/tuning"]


def timed(command):
    print(" ".join(command), file=sys.stderr, flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        sys.exit(f"benchmark: {command[0]} {command[1]} failed with status {result.returncode}\n{result.stderr[-2000:]}")
    print(f"  {seconds:.1f} s", file=sys.stderr, flush=True)
    return seconds


def main():
    if not EXTRACTED.is_file():
        sys.exit(f"benchmark: {EXTRACTED.relative_to(ROOT)} is missing, so run make first")
    sizing = timed(SIZE)
    tuning = timed(TUNING)
    print(f"furlong size took {sizing:.1f} s and one extracted tuning run at tt and 27 C took {tuning:.1f} s, "
          f"a ratio of {sizing / tuning:.2f}")


if __name__ == "__main__":
    main()

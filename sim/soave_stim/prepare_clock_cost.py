#!/usr/bin/env python3
"""Top level with the sequencer's path filled in"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Name the compiled sequencer by its absolute path, as signoff's $ROOT does
text = (ROOT / "spice/soave_stim.spice").read_text().replace("$ROOT", str(ROOT))
(Path(__file__).resolve().parent / "run/soave_stim.spice").write_text(text)
print("prepare: wrote run/soave_stim.spice")

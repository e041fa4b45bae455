# Deliberate test bug: deletes the top side of the guard ring in a built GDS.
# The ring still extracts as one net, so only the ring check can see the gap.
"""Guard ring with one side cut away"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from gds_edit import cut_ring  # noqa: E402

# Cut Activ, pSD, Cont and Metal1 of the top side in place
gds = Path(sys.argv[1])
cut_ring(gds, gds, ["Activ", "pSD", "Cont", "Metal1"])
print(f"ring_gap: cut the top side of the ring in {gds}", flush=True)

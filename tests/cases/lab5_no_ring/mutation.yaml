# Student error: the substrate guard ring is left out (same outline, nothing drawn).
# Expected: own rule deck fails RING.a.
expect_fail: [rules]
expect_rules: [RING.a]
edits:
  - file: dac_array.py
    find: "    ox1, oy1, ox2, oy2, ring_w = guard_ring(d, inner, pad)\n"
    replace: "    ring_w = R.snap(pad)\n    ox1, oy1, ox2, oy2 = inner[0] - ring_w, inner[1] - ring_w, inner[2] + ring_w, inner[3] + ring_w\n"

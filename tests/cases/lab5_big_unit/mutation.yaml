# Student error: unit 7 (both halves) drawn 20 % large in width.
# Expected: LVS fails naming device 7A/7B and both widths; extracted-weight DWA loop breaks its limit.
expect_fail: [lvs, weights]
edits:
  - file: dac_array.py
    find: "        w, l = hw, hl\n"
    replace: "        w, l = (R.snap(hw * 1.2), hl) if unit == 7 else (hw, hl)\n"

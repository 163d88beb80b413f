# Student error: units 0 and 5 swapped in the bottom row, so neither is point-symmetric any more.
# Expected: own rule deck fails CC.a for B0 and B5.
expect_fail: [rules]
expect_rules: [CC.a]
edits:
  - file: dac_array.py
    find: "DD 00 05 10 01 06 11 DD"
    replace: "DD 05 00 10 01 06 11 DD"

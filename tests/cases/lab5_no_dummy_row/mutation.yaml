# Student error: the top row of dummies is left out of the placement plan.
# Expected: own rule deck fails DUMMY.a (top core row has no neighbour above).
expect_fail: [rules]
expect_rules: [DUMMY.a]
edits:
  - file: dac_array.py
    find: "PLAN = \"\"\"\nDD DD DD DD DD DD DD DD\n"
    replace: "PLAN = \"\"\"\n"

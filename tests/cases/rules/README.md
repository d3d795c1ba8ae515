Small rule-table files written for tests/unit/rules.test (the rule-table reader, rules/rules.tcl).
small.json is a well-formed table with a few of the kit deck's rule names; every other file is
deliberately malformed in the way its name says (truncated, trailing text, two documents, empty, no
drc_rules key, empty or scalar drc_rules, a top-level array, a non-numeric, NaN or nested value, a
doubled comma). The values are test inputs, not the kit's rule values.

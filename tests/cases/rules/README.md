Hand-written inputs for tests/unit/test_rules.cpp ([rules]); not copies of kit files.

- good/: a tiny kit tree in the kit's layout: a rule table of five entries, a
  layer list, one table-driven deck, a maximal deck and a layer-properties file.
  `bexlay rules --from tests/cases/rules/good` must read it without error.
- bad/: each file replaces one file of a copy of good/; reading the copy must
  fail with a message naming the replaced file (and its line where there is one).
  - garbled_value.json  -> rule_decks/sg13g2_tech_default.json ("M1_b": 0.1.8)
  - digits_as_text.json -> rule_decks/sg13g2_tech_default.json ("M1_b": "0,18")
  - absent_key.drc      -> rule_decks/beol/m1.drc (drc_rules['M1_zz'], no such entry)
  - garbled_layer.drc   -> rule_decks/layers_def.drc (get_polygons(8, x))
  - garbled_output.drc  -> rule_decks/sg13g2_maximal.drc (.output with an unquoted text)
  A missing layers_def.drc is made by deleting it from the copy.

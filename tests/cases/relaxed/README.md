# Rule tables the relaxed DRC deck must refuse

The relaxed DRC deck is generated from the relaxed rule table, one check for each row. The tables in this folder are faulty on purpose, and `tests/test_relaxed.py` requires that the generator stops on each one with a message that names the table and its line. The geometry of the rule cases, the mutants and the abutted pairs is drawn by the tests themselves and is not kept here.

## 1 Tables

The table below lists the two tables and the fault that each holds on its third line.

| table | fault | expected message |
|-------|-------|------------------|
| `garbled_row.csv` | the li.3 value reads `0.19O` | `rule li.3: relaxed_um '0.19O' is not a number` |
| `no_check.csv`    | m3.1 is a kit rule that the deck has no check for | `rule m3.1: the deck has no check for this rule` |

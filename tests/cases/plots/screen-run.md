# Retention screen on transistors

| item | value |
|---|---|
| pause | 128 clocks, 0.512 us |

| column | fail_above, transistors | fail_below, transistors | fail_above, model | fail_below, model | agree |
|---|---|---|---|---|---|
| 0 | none | none | not run | not run | not compared |
| 1 | none | none | not run | not run | not compared |
| 2 | 14 | none | not run | not run | not compared |
| 3 | none | none | not run | not run | not compared |
| 4 | none | none | not run | not run | not compared |
| 5 | none | none | not run | not run | not compared |
| 6 | none | none | not run | not run | not compared |
| 7 | none | none | not run | not run | not compared |
| 8 | none | none | not run | not run | not compared |
| 9 | none | 12 | not run | not run | not compared |
| 10 | none | none | not run | not run | not compared |
| 11 | none | none | not run | not run | not compared |
| 12 | none | none | not run | not run | not compared |
| 13 | none | none | not run | not run | not compared |
| 14 | none | none | not run | not run | not compared |
| 15 | none | none | not run | not run | not compared |

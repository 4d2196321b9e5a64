# Input common-mode range

This file is written by `make plots` (scripts/plots.tcl) from `signoff sim plots/lahar.toml preamp` runs at commit fa3fb5c, and is not edited by hand. The bridge common mode was stepped by 0.1 V from 0.1 V above VSS to 0.1 V below VDD, and the range is the span of steps where the preamp gain at 10 kHz stays within 1 % of its value at VDD/2. The multiplier is its extracted layout and the other cells are schematics.

| Corner | Supply | VDD/2 | Lowest | Highest |
|---|---|---|---|---|
| slow_cold | 3.0 V | 1.50 V | 0.20 V | 2.00 V |
| fast_hot | 3.6 V | 1.80 V | 0.40 V | 2.80 V |

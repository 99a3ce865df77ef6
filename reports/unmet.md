# Unmet figures

The one list of figures not yet met. CI prints it on every run; no release is cut while it holds a row. Written by `python -m suhold char` from the targets in each cell.toml.

| figure | target | measured | where |
|---|---|---|---|

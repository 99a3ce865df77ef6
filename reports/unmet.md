# Unmet figures

The one list of figures not yet met. CI prints it on every run; no release is cut while it holds a row. Written by `python -m suhold char` and `qcrit` from the targets in each cell.toml.

| figure | target | measured | where |
|---|---|---|---|
| su_sehlat_1: smallest upset charge in hold, any internal node, 5/50 ps, typ | >= 2000.0 fC (issue 6: no upset up to 2 pC) | 34.0 fC (GN struck down, held 1) | cells/su_sehlat_1/cell.toml |
| su_sehlat_1: smallest upset charge in hold, any internal node, 5/50 ps, slow | >= 2000.0 fC (issue 6: no upset up to 2 pC) | 24.7 fC (GN struck down, held 1) | cells/su_sehlat_1/cell.toml |

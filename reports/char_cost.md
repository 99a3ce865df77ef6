# Characterisation cost

What `python -m suhold char` spent per cell and corner: ngspice processes (at most 150), analyses run in them, and the wall time on the cores it had. Written by char; the times are those of the run that wrote this file.

| cell | corner | ngspice processes | analyses | wall time (s) | cores |
|---|---|---|---|---|---|
| su_dynlat_1 | typ | 27 | 814 | 31 | 2 |
| su_dynlat_1 | slow | 27 | 807 | 34 | 2 |
| su_dynlat_1 | fast | 27 | 823 | 32 | 2 |
| su_sehlat_1 | typ | 27 | 754 | 92 | 2 |
| su_sehlat_1 | slow | 27 | 745 | 80 | 2 |
| su_sehlat_1 | fast | 27 | 773 | 92 | 2 |

# Characterisation cost

What `python -m suhold char` spent per cell and corner: ngspice processes (at most 150), analyses run in them, and the wall time on the cores it had. Written by char; the times are those of the run that wrote this file.

| cell | corner | ngspice processes | analyses | wall time (s) | cores |
|---|---|---|---|---|---|
| su_dynlat_1 | typ | 25 | 812 | 35 | 2 |
| su_dynlat_1 | slow | 25 | 805 | 33 | 2 |
| su_dynlat_1 | fast | 25 | 821 | 35 | 2 |
| su_sehlat_1 | typ | 25 | 752 | 95 | 2 |
| su_sehlat_1 | slow | 25 | 743 | 88 | 2 |
| su_sehlat_1 | fast | 25 | 771 | 97 | 2 |

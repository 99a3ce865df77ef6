# Characterisation cost

What `python -m suhold char` spent per cell and corner: ngspice processes (at most 150), analyses run in them, and the wall time on the cores it had. Written by char; the times are those of the run that wrote this file.

| cell | corner | ngspice processes | analyses | wall time (s) | cores |
|---|---|---|---|---|---|
| su_dynlat_1 | typ | 53 | 913 | 22 | 8 |
| su_dynlat_1 | slow | 53 | 901 | 15 | 8 |
| su_dynlat_1 | fast | 53 | 932 | 21 | 8 |
| su_sehlat_1 | typ | 53 | 866 | 71 | 8 |
| su_sehlat_1 | slow | 53 | 862 | 61 | 8 |
| su_sehlat_1 | fast | 53 | 871 | 81 | 8 |

# Characterisation cost

What `python -m suhold char` spent per cell and corner: ngspice processes (at most 150), analyses run in them, and the wall time on the cores it had. Written by char; the times are those of the run that wrote this file.

| cell | corner | ngspice processes | analyses | wall time (s) | cores |
|---|---|---|---|---|---|
| su_dynlat_1 | typ | 53 | 913 | 71 | 2 |
| su_dynlat_1 | slow | 53 | 901 | 69 | 2 |
| su_dynlat_1 | fast | 53 | 932 | 69 | 2 |
| su_sehlat_1 | typ | 53 | 866 | 269 | 2 |
| su_sehlat_1 | slow | 53 | 862 | 278 | 2 |
| su_sehlat_1 | fast | 53 | 871 | 287 | 2 |

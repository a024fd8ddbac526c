# Common ground of a test chip at fast_cold, code 31

Both ports on the board, the chip's VSS through the ground model, the inductors' substrate capacitance at x0.5, x1, x2, 0.1 to 100 GHz.

| Ground (nH) | K least | \|delta\| greatest |
|---:|---:|---:|
| 0.00 | 0.9612 | 0.9411 |
| 0.01 | 0.9417 | 0.9502 |
| 0.02 | 0.9233 | 0.9588 |
| 0.03 | 0.9711 | 0.9302 |

K is under 1.05 at every ground of the sweep.

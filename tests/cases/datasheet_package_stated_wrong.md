# Common ground of a test chip at fast_cold, code 31

Both ports on the board, the chip's VSS through the ground model, the inductors' substrate capacitance at x0.5, x1, x2, 0.1 to 100 GHz.

| Ground (nH) | K least | \|delta\| greatest |
|---:|---:|---:|
| 0.00 | 1.0612 | 0.9411 |
| 0.01 | 1.0417 | 0.9502 |
| 0.02 | 1.0233 | 0.9588 |
| 0.03 | 1.0711 | 0.9302 |

largest_common_ground_nh = 0.03

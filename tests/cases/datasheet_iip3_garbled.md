| Corner | Code | IIP3, transistors (dBm) | IIP3, model (dBm) | Model less transistors (dB) |
|---|---:|---:|---:|---:|
| tt | 11 | 2.33 | n/a | -0.22 |

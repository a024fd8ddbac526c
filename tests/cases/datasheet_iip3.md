Two tones at 4.45 and 4.55 GHz, -20 dBm each, corner tt, stand-in record

| Corner | Code | IIP3, transistors (dBm) | IIP3, model (dBm) | Model less transistors (dB) |
|---|---:|---:|---:|---:|
| tt | 11 | 2.33 | 2.11 | -0.22 |

# One corner parameter at a time at tt

Run: make sensitivity (python3 -m lna.sensitivity --corner tt). Extracted core in the application's fixture, ground return 0.1 nH unless moved. Each case runs the tester trim at 27 C and 1.2 V with its own process and is then simulated at tt's temperature and supply with one parameter moved. Changes are against the case with nothing moved.

| Case | Code | Core (mA) | S21 at 1 GHz (dB) | Change at 1 GHz (dB) | S21 at 4.5 GHz (dB) | Change at 4.5 GHz (dB) | S21 at 10 GHz (dB) | Change at 10 GHz (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| none | 16 | 9.012 | 11.20 | +0.00 | 13.00 | +0.00 | 4.10 | +0.00 |
| HBT wcs | 17 | 9.001 | 10.60 | -0.60 | 12.37 | -0.63 | 3.90 | -0.20 |
| 85 C | sixteen | 9.950 | 11.00 | -0.20 | 12.75 | -0.25 | 4.30 | +0.20 |

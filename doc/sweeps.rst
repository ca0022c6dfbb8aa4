Sweeps
======

These runs are too long for CI. Each section names the command that made it, and every run is
listed, failures too. The burst sweeps use the burst bench with one burst of 20 mV and no
identical-digit runs (``benches/burst.py --single``), with the drawn core extracted.


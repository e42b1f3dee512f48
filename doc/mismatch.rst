Mismatch
========

The lowest code is a single unit branch, so the f_c ratio carries that unit's mismatch
against the 64 units of the highest code. We check it with mismatch samples of the ac
bench at each corner, and the offset of VA with samples of the offset bench at tt.
The samples run on the extracted core (the netlists of signoff/hpf.toml) with signoff's fixed
seeds, sample n with seed n, in the run of 2026-12-25 on commit 6d4a2c1.
This page is written by scripts/mismatch.py (``make mismatch``); edit the script, not
the tables.

f_c ratio
---------

Each corner has 100 samples. Every sample of the ac bench gives the five codes'
f_c at that corner, and the table puts the lowest code (code 0) beside the middle code
(code 2). The design aims at a mean minus 3 sigma of the ratio of at least 50, the
specification's limit for the ratio, at every corner.

.. list-table:: f_c ratio and the f_c of codes 0 and 2, mean +- sigma
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Ratio
     - Ratio mean - 3 sigma
     - Lowest ratio
     - Code 0 f_c (Hz)
     - Code 2 f_c (Hz)
     - Mean - 3 sigma >= 50
   * - tt
     - 100 of 100
     - 59.23 +- 2.01
     - 53.19
     - 53.41 (0 below 50)
     - 0.914 +- 7.6 %
     - 7.113 +- 7.1 %
     - met
   * - ss_cold
     - 100 of 100
     - 58.21 +- 2.30
     - 51.32
     - 51.71 (0 below 50)
     - 0.865 +- 8.8 %
     - 6.748 +- 8.1 %
     - met
   * - ff_hot
     - 100 of 100
     - 54.56 +- 1.33
     - 50.56
     - 51.09 (0 below 50)
     - 1.100 +- 6.2 %
     - 7.960 +- 6.1 %
     - met

Runs:

- ``signoff sim signoff/hpf.toml ac --corner tt --samples 100 -j 3``
- ``signoff sim signoff/hpf.toml ac --corner ss_cold --samples 100 -j 3``
- ``signoff sim signoff/hpf.toml ac --corner ff_hot --samples 100 -j 3``

Middle code against its nominal
-------------------------------

At tt the middle code's f_c from the same samples is compared with its nominal 8 Hz.

.. list-table:: Middle code f_c, tt
   :header-rows: 1

   * - Figure
     - Value
   * - Lowest and highest (Hz)
     - 6.095 and 8.847
   * - Worst error against 8 Hz (%)
     - -23.81
   * - Within 20 % of 8 Hz
     - 93 of 100 (93.0 %)

Offset
------

The offset bench reports abs(VA - VCM) at the middle code, 200 samples at tt.

.. list-table:: Offset of VA, middle code, tt
   :header-rows: 1

   * - Figure
     - Value
   * - Samples with a figure
     - 200 of 200
   * - Mean (mV)
     - 1.547
   * - Sigma (mV)
     - 1.238
   * - Mean plus 3 sigma (mV)
     - 5.261
   * - Worst (mV)
     - 7.170
   * - At most 15 mV
     - 200 of 200 (100.0 %)

Run: ``signoff sim signoff/hpf.toml offset --corner tt --samples 200 -j 3``.

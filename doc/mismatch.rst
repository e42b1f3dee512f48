Mismatch
========

We run 200 mismatch samples of the offset bench and of the ac bench at tt,
with signoff's fixed seeds, on the extracted core (the netlists of signoff/hpf.toml), in the run of
2026-12-25.
The offset bench reports abs(VA - VCM) at the middle code. The ac bench gives the middle code's f_c, which we compare with
its nominal 8 Hz. This file is written by scripts/mismatch.py
(``make mismatch``); edit the script, not the tables.

Offset
------

.. list-table:: Offset of VA, middle code, tt
   :header-rows: 1

   * - Figure
     - Value
   * - Samples with a figure
     - 200 of 200
   * - Mean (mV)
     - 1.591
   * - Sigma (mV)
     - 1.313
   * - Mean plus 3 sigma (mV)
     - 5.531
   * - Worst (mV)
     - 8.337
   * - Yield, at most 15 mV
     - 200 of 200 (100.0 %)

Run: ``signoff sim signoff/hpf.toml offset --corner tt --samples 200 -j 6``.

Middle code f_c
---------------

.. list-table:: Middle code f_c, tt
   :header-rows: 1

   * - Figure
     - Value
   * - Samples with a figure
     - 200 of 200
   * - Mean (Hz)
     - 7.038
   * - Sigma (Hz)
     - 0.582 (8.27 % of the mean)
   * - Lowest and highest (Hz)
     - 5.556 and 8.587
   * - Worst error against 8 Hz (%)
     - -30.55
   * - Yield, within 20 % of 8 Hz
     - 170 of 200 (85.0 %)

Run: ``signoff sim signoff/hpf.toml ac --corner tt --samples 200 -j 6``.

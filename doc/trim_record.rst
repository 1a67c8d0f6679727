..
   trim_record.rst  written by scripts/trim_record.py (make trim-record), do not edit

==================
larlna trim record
==================

1. Run
======

``make trim-record`` runs the trim bench of signoff/larlna.toml on the core
extracted with its wire and via resistance, at each process corner of the
trim row, with 100 mismatch samples of fixed seeds:

::

   signoff sim signoff/larlna.toml trim --corner CORNER --samples 100 --out build/signoff/trim_record/CORNER

The procedure reads each part at code 8 at 1.5 V and 27 C, picks a code from the
committed trim table and verifies it, as in production. The spread is Q1's
current against the target of 7 mA, before trim (at code 8)
and after it (at the picked code). Range left is the fewest steps between a
picked code and either end of the range, 0 and 15.

2. Results
==========

The table gives each process's picked codes, the range left below and above
them and the spread.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - codes picked
     - range left below, above
     - before trim, %
     - after trim, %
   * - tt
     - 100
     - 8: 94, 9: 6
     - 8, 6
     - -2.00 to -0.14
     - -1.61 to +1.33
   * - slow_hot
     - 100
     - 13: 96, 14: 4
     - 13, 1
     - -14.58 to -12.88
     - -1.54 to +0.95
   * - fast_cold
     - 100
     - 4: 100
     - 4, 11
     - +13.68 to +15.70
     - -0.29 to +1.38
   * - slow_hot_fast_rc
     - 100
     - 5: 32, 6: 68
     - 5, 9
     - +6.50 to +8.84
     - -1.81 to +1.56

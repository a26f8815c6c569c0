Offset over 300 samples
=======================

Written by tools/offset300.py (``make offset300``) from ``signoff sim signoff/beico.toml
offset --samples 300`` on commit 4afb6b3 with uncommitted changes to its inputs, extracted core, schematic mismatch. The plan's
budget is 1.8 mV of sigma; the specification's row is 3 mV over 30 samples.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma (mV)
     - samples
     - plan budget
   * - tt
     - 1.327
     - 300
     - met
   * - ff_cold
     - 1.407
     - 300
     - met

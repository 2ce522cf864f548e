Crossed corners
===============

The rows are judged at tt, slow and fast, which move process, supplies, temperature and the
passives together. Each block's shortest bench was also run once at the corners where they
cross, from the configuration `crossings/crossings.toml`, which CI never runs. Every figure is
from the schematic, one run each, made by

    signoff sim crossings/crossings.toml BENCH --corner CORNER

on the commit that adds this page (`crossings/run.sh`, or `make crossings`, runs them all).

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Core / mirror supply
     - Temperature
     - MIM and resistors
   * - ss_hot
     - ss
     - 1.08 V / 3.0 V
     - 70 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V / 3.0 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V / 3.6 V
     - 0 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V / 3.0 V
     - 0 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V / 3.6 V
     - 70 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_integrating / pm_discharge (deg, at least 55)
     - startup (us, at most 100)
     - comparator offset (mV) / wrong decisions / energy (fJ) / kickback (fC)
   * - ss_hot
     - 90.9 / 75.0
     - 3.53
     - 0.12 / 0 / 51.9 / -0.013
   * - ff_hot_low
     - 94.1 / 77.8
     - 2.05
     - 0.02 / 0 / 60.1 / -0.025
   * - ff_cold
     - 90.4 / 61.2
     - 2.65
     - 0.03 / 0 / 84.8 / -0.016
   * - ss_passives_bcs
     - 90.0 / 59.5
     - 1.86
     - 0.01 / 0 / 46.2 / -0.010
   * - ff_passives_wcs
     - 92.5 / 91.7
     - 4.65
     - 0.13 / 0 / 98.3 / -0.012

Every row run here is met. The closest are the comparator's energy at ff_passives_wcs (98.3 fJ
against 100) and the discharge loop's margin at ss_passives_bcs (59.5 deg) and ff_cold
(61.2 deg), against 66.8 to 77.5 deg at tt, slow and fast. One discharge sample and one conversion at setting 8 at each
crossing are not run yet and stand in `signoff/pending` (key crossings).

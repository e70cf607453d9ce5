binnacle-chop datasheet
=======================

binnacle-chop is a fully differential, first-order incremental ADC with a 3-bit flash quantizer
and one-step chopping, on SKY130 at 1.8 V. Seven comparators close the loop through a
seven-unit MIM DAC. The OTA is chopped once per conversion, after 32 of its 64 integrations, so
its offset and 1/f noise cancel in the accumulated code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VINP, VINN
     - analog input
     - 0.4 to 1.4 V per pin, 0.9 V common mode, +-1.0 V differential full scale
   * - VREFP, VREFN
     - analog input
     - 1.4 V and 0.4 V from the system's reference; the threshold ladder draws about 30 uA
   * - CLK
     - digital input
     - 5 MHz; high is phase 1 (sampling), low is phase 2 (integration)
   * - RST_N
     - digital input
     - active low; holds the converter in its reset cycle
   * - CODE[8:0]
     - digital output
     - result, 0 to 455, registered at the end of each conversion
   * - EOC
     - digital output
     - one-cycle pulse when CODE is new

Operation
---------

A conversion takes 66 cycles of CLK (13.2 us, 75.76 kS/s). Cycle 0 clears the integrator. In
cycle 1 the comparators are preset to k = 4, and cycles 1 to 64 integrate. The chopper changes
state at the start of cycle 33. In cycle 65 the integrator holds and the flash decides on the
final residue. The controller adds the thermometer count at each rising edge that ends cycles 1
to 65, registers CODE and pulses EOC at the edge that starts the next conversion's cycle 0.
Conversions follow each other without a gap while RST_N is high.

With the differential input u and Vref = VREFP - VREFN = 1.0 V, the ideal transfer is

    CODE = 227.5 + 224 u / Vref   (1 LSB = 4.46 mV)

An input of more than about +-1.01 V clips the code at 4 and 452.

The final residue y[64] reads an input to better than an LSB, which the offset test uses:

    u = Vref (CODE - k[65] - 224)/224 + y[64]/(64 g),   g = 0.5

Reset after power-up
--------------------

RST_N must stay low until 20 us after the supply ramp starts and then for at least 8 more cycles
of CLK. The bias network may take up to 20 us to settle after a 10 us ramp, and the SC-CMFB
needs 8 cycles with the bias up. A conversion that starts earlier runs with an unsettled bias and
its first CODE is not valid.

Figures
-------

The OTA figures come from the drawn OTA, extracted by Magic with its wiring capacitance. The
other blocks are simulated from their schematics with junction areas and estimated wire loads.
Unless stated, each figure comes from the CI run of commit 44b4cae (``signoff run`` of both
configurations), and is the worst over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot).
``figures.rst`` gives every corner, also for the OTA's schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Source
   * - Codes at -0.9, -0.45, 0, +0.45, +0.9 V
     - every corner
     - 26, 127, 228, 328, 429
     - extracted OTA
   * - Distance from the ideal transfer
     - five DC inputs, every corner, untrimmed
     - 0.5 codes
     - extracted OTA
   * - Distance from the best-fit line
     - five DC inputs, every corner
     - 0.4 codes
     - extracted OTA
   * - Offset after one-step chopping, absolute mean plus 3 sigma
     - ss_hot, 1.62 V, 105 C, 10 mismatch seeds, untrimmed
     - 0.30 mV
     - extracted OTA
   * - OTA input-referred offset, no chopping
     - ss_hot, 10 mismatch seeds (``make ota-offset``)
     - -0.20 mV mean, 1.80 mV sigma
     - schematic
   * - Worst comparator threshold offset, absolute mean plus 3 sigma
     - tt and ss_cold, 10 mismatch seeds
     - 13.1 mV (tt), 10.6 mV (ss_cold)
     - schematic
   * - OTA DC gain
     - integration-phase network, every corner
     - 70.4 dB (ff_hot)
     - extracted OTA
   * - OTA phase margin, differential and common-mode loops
     - integration-phase network, every corner
     - 74.5 and 87.5 degrees
     - extracted OTA
   * - Error of the largest integrator step at 90 ns
     - every corner
     - 0.082 mV (ff_hot)
     - extracted OTA
   * - Bias start-up time and reference current
     - 10 us supply ramp, every corner
     - 10.0 us, 3.69 uA (ss_cold)
     - schematic
   * - Supply current
     - tt, 1.8 V, 27 C, one conversion at +0.45 V
     - 0.427 mA
     - extracted OTA
   * - First conversion after power-up, distance from ideal
     - tt, 10 us ramp, reset rule above
     - 0.3 codes
     - extracted OTA
   * - OTA area
     - drawn core with guard rings
     - 7,874 um2 (71.3 by 110.4 um)
     - layout

The supply current is taken from VDD alone. The controller runs as RTL in these simulations and
draws no current, so its routed power is not included, and the ladder's current comes from the
reference and is not included either. Each comparator draws about 40 uA of the total.

.. image:: ota_layout.png
   :alt: OTA layout, drawn by layout/ota.py

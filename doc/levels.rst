.. ==============================================================================
.. levels.rst   stack levels, thresholds and their derivation
.. ==============================================================================

GURNA levels
============

1. Design
---------

One bias current runs through four devices stacked between the supplies: the
sink MK, the follower MF, a pair device M1 or M2 and a load M5 or M6. Each must
stay saturated at both peaks of the largest input, so the three inner levels
(source of the follower, junction of the pair, output common mode) are set by
replicas that follow the saturation voltages over process and temperature.

The replicas carry a PTAT current of 5 uA from the bias mirror into kit
res_high_po resistors. The source level is the drop on a 46 kOhm resistor, and
the input level sits one follower replica above it. The junction level is the
drop on a 78 kOhm resistor, and vgate sits one pair replica above it. The
output common mode comes from a 150 kOhm resistor shunted by a soft clamp (a
long nfet_01v8 diode in series with 77 kOhm). The clamp takes more of the
current when warm, so vcm rises slower than PTAT. In the low range an nfet on
low_range adds 1.7 MOhm from vcm to vss, which puts vcm 38 mV lower, because
the low range keeps its best HD2 below the high range's level (design notes,
note 9). Because the reference is a PTAT voltage over the same resistor type,
every level is independent of the resistor corner, while the current, and
with it every saturation voltage, follows the resistor corner.

2. Equations
------------

With input peak v, differential gain G and saturation voltages VK, VF, VA of
sink, follower and pair, the stack needs the following. The sink and follower
take the low range (v = 50 mV), the pair the high range (v = 30 mV, G = 8.2 at
18.2 dB). The output common mode follows the junction at 5 MHz, so M1 loses
(G + 1) v / 2 of its margin at the peak, not (G + 2) v / 2.

.. code-block:: text

   Vs    >= VK + v
   Vp    >= Vs + VF + v/2
   Vocm  >= Vp + VA + (G + 1) v/2
   Vocm  <= VDD - VL - G v/2
   Vocm  <= VDD - Vth,sw - Vov,sw - G v/2        NMOS sampler, Vov,sw = 50 mV

3. Thresholds
-------------

The tables of sections 3 to 5 come from ``make levels`` (gurna.levels) at
commit de1af2b, with the present vcm levels of the high and low ranges. That
bench runs the schematic netlists of all four cells with the top level's
estimated wire loads, not the extracted layouts, so its figures can differ
from the extracted channel by a few millivolts. The thresholds are the
model's VTH of 10/1 um devices at VDS = 0.1 V.
The follower's deep n-well puts its body on its source, so the model sees it
at VSB = 0.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - nfet_01v8, VSB = 0 (and in deep n-well)
     - 0.587 V
     - 0.626 V
     - 0.550 V
     - 0.520 V
   * - nfet_01v8, VSB = 0.6 V
     - 0.613 V
     - 0.652 V
     - 0.576 V
     - 0.547 V
   * - nfet_01v8, VSB = 0.8 V
     - 0.614 V
     - 0.653 V
     - 0.576 V
     - 0.547 V
   * - pfet_01v8
     - 1.031 V
     - 1.084 V
     - 0.952 V
     - 0.928 V
   * - pfet_01v8_lvt, well on source
     - 0.472 V
     - 0.615 V
     - 0.458 V
     - 0.272 V

4. Levels against their bounds
------------------------------

The following table gives the saturation voltages from the same run, the
lowest level each equation allows, and the level the replicas set. Bounds
above the output level are not binding and are left out, except the sampler's.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - VK, VF, VA
     - 135, 104, 130 mV
     - 114, 90, 110 mV
     - 159, 122, 153 mV
     - 177, 134, 170 mV
   * - Vs lower bound / set
     - 0.185 / 0.229 V
     - 0.164 / 0.201 V
     - 0.209 / 0.264 V
     - 0.227 / 0.280 V
   * - Vp lower bound / set
     - 0.358 / 0.392 V
     - 0.316 / 0.345 V
     - 0.411 / 0.445 V
     - 0.439 / 0.476 V
   * - Vocm lower bound / set
     - 0.660 / 0.704 V
     - 0.593 / 0.640 V
     - 0.736 / 0.775 V
     - 0.784 / 0.806 V
   * - Vocm upper bound, sampler
     - 1.01 V
     - 0.80 V
     - 0.87 V
     - 1.26 V

The sampler's bound uses the long device's threshold at VSB = 0.8 V. The
10/0.15 um switch measured 2 kOhm at 0.8 V and 12.5 kOhm at 0.9 V at
slow_hot, so the output peaks of 0.90 V there (below) sit where its
resistance already climbs.

5. Margins at the signal peaks
------------------------------

The same run drives the full input in each range (60 mVpp high, 100 mVpp low)
and prints the least VDS - VDSsat over the record. The least margins are given
in the following table, in mV.

.. list-table::
   :header-rows: 1

   * - Device, range
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - MK, low
     - 47
     - 40
     - 57
     - 55
   * - MF, low
     - 28
     - 24
     - 29
     - 32
   * - M1, high
     - 54
     - 55
     - 47
     - 41
   * - M2, high
     - 57
     - 58
     - 51
     - 43
   * - M1, low
     - 46
     - 44
     - 34
     - 28
   * - output peak, high
     - 0.83 V
     - 0.77 V
     - 0.90 V
     - 0.92 V
   * - output peak, low
     - 0.76 V
     - 0.69 V
     - 0.83 V
     - 0.85 V

The bench also prints every node voltage, the overdrive of each mirror and
replica device, the resistance of the bias resistors (1.09 to 1.35 MOhm for
the 1.2 MOhm gate networks over the corners) and the CMFB amplifier's tail,
input and output margins (0.16 V least, for the tail at slow_hot).

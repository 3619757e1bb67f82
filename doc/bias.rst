Bias
====

``jelra_bias`` supplies the reference currents of the pump, the oscillator, the clock buffer and the CML driver, and the mid-supply voltage ``vmid`` that the pump's hold gate puts on vctrl while the loop is held. Every current output is the drain of a cascoded NMOS mirror that sinks current from a diode-connected PMOS in the consumer.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``en``
     - input
     - high enables the block, low turns every current and the divider off
   * - ``ib_cp``
     - sink
     - vmid/Rb, 25 µA at tt, to the pump
   * - ``ib_vco``
     - sink
     - 100 µA from the beta multiplier, to the oscillator
   * - ``ib_buf``
     - sink
     - 20 µA from the beta multiplier, to the clock buffer
   * - ``ib_cml``
     - sink
     - 50 µA from the beta multiplier, to the CML driver
   * - ``vmid``
     - output
     - vdd/2 with 15 kΩ source resistance, to the pump

Circuit
-------

Three of the outputs (``ib_vco``, ``ib_buf`` and ``ib_cml``) come from a beta multiplier. Its core is an NMOS pair at a width ratio of 4 with a res_high_po degeneration resistor under the wide device, closed by a PMOS mirror. The core current follows 1/(µ·R²), which keeps the transconductance of the consumers roughly constant. A PMOS copy of the core current feeds a wide-swing reference (``xmnr`` under the cascode ``xmnrc``) whose gate ``nref`` drives the output mirrors, so the reference device and the outputs work at the same drain voltage. A 5 µA branch into a narrow diode (``xmncas``) sets the cascode gate ``vcas``.

The pump current ``ib_cp`` does not come from the beta multiplier. A resistor Rb of res_high_po, drawn at the same width as the loop filter's R1, hangs from vdd to the node ``cp_foot``. A five-transistor amplifier compares ``cp_foot`` with ``vmid`` and drives the gate of a cascoded NMOS (``xmncp``) that pulls ``cp_foot`` down to ``vmid``. The current in Rb is then (vdd − vmid)/Rb, which equals vmid/Rb because ``vmid`` is half the supply. The output ``xcp`` copies ``xmncp`` at the same gate voltage and, through the cascodes, at the same drain voltage, so no PMOS mirror sits in the pump's current path. Because Rb and R1 are the same strip of res_high_po, Icp·R1 = (R1/Rb)·vdd/2 and moves with the supply alone.

``vmid`` comes from two equal res_high_po resistors of about 30 kΩ across the supply. They draw 30 µA and give 15 kΩ of source resistance, so a leakage of 100 nA on the hold path moves ``vmid`` by 1.5 mV. A 2 pF MIM capacitor holds ``vmid`` against the charge of the pump's hold switch.

Start-up and power-down
-----------------------

The beta multiplier has a stable state with no current. A weak PMOS (``xsup``, w = 0.42 µm, l = 16 µm) pulls the node ``startup`` high whenever the block is enabled, and the injector ``xsinj`` then passes current from the PMOS gate ``pgate`` into the NMOS gate ``ncore``. Once ``nref`` rises, ``xsdn`` pulls ``startup`` low and the injector turns off, and the pull-up goes on drawing less than 1 µA. With the injector removed, ``startup_ok`` of the bias bench falls to 0 at tt and ss.

The servo has no state of its own at zero current. With ``xmncp`` off, ``cp_foot`` sits at vdd, above ``vmid``, and the amplifier drives ``cp_gate`` up.

When ``en`` is low, ``pgate`` is pulled to vdd, ``ncore``, ``nref``, ``cp_gate`` and ``vcas`` are pulled to vss, the start-up node is held low, and the PMOS switch at the top of the divider opens, so ``vmid`` falls to vss. The clamp on ``vcas`` is about 20 times slower than those on the mirror gates, so the lower mirror devices turn off while the cascodes still hold the middle nodes above vss.

Sizes
-----

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - NMOS mirror unit
     - nfet_01v8 w = 1.5 µm, l = 1 µm
     - 5 µA at about 0.15 V overdrive. Every mirror runs at this density, so one ``vcas`` serves all.
   * - ``xmn1``, ``xmn2``
     - 4 and 16 units
     - core ratio K = 4
   * - ``xrs``
     - res_high_po w = 1.41 µm, l = 16.8 µm (4.2 kΩ)
     - sets the core current to 20 µA at tt
   * - ``xmp3`` to ``xmp6``
     - pfet_01v8_lvt w = 8 µm, l = 2 µm (``xmp6`` w = 2 µm)
     - long for matching, 0.9 V source-gate at 20 µA
   * - ``xmncas``
     - nfet_01v8 w = 0.5 µm, l = 2 µm
     - a sixth of the unit's W/L at 5 µA, which puts ``vcas`` at 1.0 V and the mirror drains at 0.21 V
   * - output mirrors
     - 20, 4 and 10 units, cascoded
     - 100, 20 and 50 µA
   * - ``xrb1``, ``xrb2``
     - res_high_po w = 1.41 µm, l = 77.4 µm each
     - Rb = 36.2 kΩ, 1.90 times R1, so that Icp·R1 = 0.475 V at tt
   * - ``xmncp``, ``xcp``
     - 5 units, cascoded
     - 25 µA
   * - ``xotap``, ``xotam``
     - nfet_01v8_lvt w = 4 µm, l = 1 µm
     - the low threshold keeps the tail at 0.29 V, in saturation
   * - ``xotalp``, ``xotalm``
     - pfet_01v8_lvt w = 2 µm, l = 2 µm
     - 5 µA loads
   * - ``xcc``, ``xrz``
     - 1.46 pF MIM, 3.7 kΩ res_high_po
     - Miller capacitor across the gain of about 9 from ``cp_gate`` to ``cp_foot``, with a zero-nulling resistor near 1/gm of ``xmncp``
   * - ``xrtop``, ``xrbot``
     - res_high_po w = 1.41 µm, l = 127.3 and 128 µm
     - 30 µA divider. ``xrtop`` is shorter by the 170 Ω of its switch.

The servo loop has a DC gain of 55 dB. Its crossover is 7.8 MHz with 84° of phase margin at tt, 7.0 MHz with 82° at ss and 8.4 MHz with 83° at ff. These figures come from an AC run of the schematic outside signoff, with a voltage injected at the amplifier input, on the PDK's ``tt``, ``ss`` and ``ff`` sections at 27, 125 and −40 °C and 1.8, 1.71 and 1.89 V, with nominal passives. The amplifier's systematic offset is −2.0 mV at tt.

The outputs stay within 1% of their current at 1 V down to 0.45 V at tt and 0.5 V at ss, from a DC sweep of ``ib_vco`` and ``ib_cp`` on the schematic under the same conditions. The output resistance at ``ib_vco`` is about 1.1 MΩ. With the present ``jelra_cp`` as the load, ``ib_cp`` sits at 0.44 V at tt, where the sink gives 0.4% less than at 1 V, and at 0.24 V on the PDK's ``ss`` section at −40 °C and 1.71 V, where it gives 3.1% less. These two operating points were also run outside signoff, with ``reltol`` at 1e-6 because the default tolerance leaves about 1% of error in ``cp_gate`` at a DC operating point.

Results
-------

The bias bench (``benches/bias.sp``) simulates the schematic with junction areas and wire capacitors. It loads each output with a diode-connected pfet_01v8_lvt to vdd, ramps vdd and ``en`` from 0 to vdd in 1 µs, takes ``en`` low at 10 µs and high again at 14 µs. Settled values are averaged from 9.6 to 9.8 µs. ``startup_ok`` is 1 when every output has reached 90% of its settled value 1 µs after the supply ramp ends and 1 µs after ``en`` rises. ``off_ua`` is the largest output current at the DC operating point with full supply and ``en`` low. ``icp_r1_v`` uses an instance of the loop filter's R1 (res_high_po w = 1.41 µm, l = 81.5 µm) measured at the same corner with 25 µA, and ``icp_r1_error_pct`` compares the product with 25 µA · 19 kΩ · vdd/1.8 V. ``vmid_source_kohm`` comes from an AC current into ``vmid`` with the block enabled. ``power_uw`` is the supply power of the block alone, without the current that the consumers draw through the outputs.

The table gives the figures of ``signoff sim signoff/jelra.toml bias --corner CORNER`` at the three corners of the signoff configuration. All of them come from the schematic (transistor netlist).

.. list-table:: Bias bench, schematic
   :header-rows: 1

   * - Figure
     - bias, tt
     - bias, ss
     - bias, ff
   * - ``icp_ua``
     - 24.94
     - 19.77
     - 31.41
   * - ``r1_kohm``
     - 19.05
     - 22.82
     - 15.91
   * - ``icp_r1_v``
     - 0.4750
     - 0.4511
     - 0.4996
   * - ``icp_r1_error_pct``
     - −0.005
     - −0.029
     - +0.176
   * - ``vmid_v``
     - 0.8999
     - 0.8550
     - 0.9449
   * - ``vmid_source_kohm``
     - 14.9
     - 17.8
     - 12.4
   * - ``ivco_ua``
     - 99.64
     - 99.91
     - 100.85
   * - ``ibuf_ua``
     - 19.93
     - 19.87
     - 20.33
   * - ``icml_ua``
     - 49.82
     - 49.89
     - 50.52
   * - ``startup_ok``
     - 1
     - 1
     - 1
   * - ``off_ua``
     - 2.4e-6
     - 4.5e-4
     - 1.9e-6
   * - ``power_uw``
     - 235.6
     - 202.7
     - 278.6

The pump current moves from 19.8 to 31.4 µA with the sheet resistance, as intended, while Icp·R1 stays within 0.2% of its supply-proportional value. The beta-multiplier outputs hold within 2% at these three corners because the process, temperature and resistor shifts happen to cancel there.

The crossings of temperature and resistor corner were run once outside signoff. Each run uses the bias bench deck with the FET parameters and corner models of one process and the resistor and capacitor parameters of the passive corner named in the table, taken from the PDK's parameter files.

.. list-table:: Crossings, bias bench deck outside signoff, schematic
   :header-rows: 1

   * - Crossing
     - ``icp_ua``
     - ``r1_kohm``
     - ``icp_r1_v``
     - ``icp_r1_error_pct``
     - ``ivco_ua``
     - ``startup_ok``
     - ``power_uw``
   * - hot, resistors low (ss FETs, 125 °C, 1.71 V)
     - 26.35
     - 17.09
     - 0.4504
     - −0.18
     - 151.5
     - 1
     - 291.8
   * - hot, resistors low (ff FETs, 125 °C, 1.71 V)
     - 26.03
     - 17.36
     - 0.4520
     - +0.16
     - 142.5
     - 1
     - 283.1
   * - cold, resistors high (ff FETs, −40 °C, 1.89 V)
     - 23.58
     - 21.24
     - 0.5008
     - +0.41
     - 69.7
     - 1
     - 201.1
   * - cold, resistors high (ss FETs, −40 °C, 1.71 V)
     - 21.49
     - 20.91
     - 0.4493
     - −0.44
     - 70.5
     - 1
     - 172.4

Icp·R1 stays within 0.5% of its supply-proportional value at every crossing, where the design review puts the shift of a pump current taken from the beta multiplier at +51 to +84% hot with resistors low. The beta-multiplier outputs do move at the crossings, from 70 to 152 µA at ``ib_vco``, and the oscillator, buffer and CML driver must accept that range.

Mismatch, noise, supply rejection and layout have not been simulated. The amplifier's random offset and the mismatch of ``xmncp`` and ``xcp`` add to the Icp·R1 error and are expected to stay near 1%.

Design failures
---------------

.. list-table:: Design failures
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Runs outside signoff aborted with a negative Vsat.
     - Without ngspice's ``hsa`` compatibility mode, a device with nf picks its model bin by total width.
     - Runs outside signoff set ``ngbehavior=hsa``, as signoff does.
   * - The core ran at 27 µA with ``pgate`` at 0.34 V.
     - pfet_01v8 has a threshold near 0.96 V, so the core PMOS needed 1.46 V of source-gate voltage and had no headroom.
     - The core, reference and amplifier PMOS moved to pfet_01v8_lvt, and ``xrs`` grew from 12.5 to 16.8 µm.
   * - The amplifier tail sat at 0.18 V, in triode.
     - An nfet_01v8 input pair needed 0.72 V of gate-source voltage at a common mode of 0.9 V.
     - The input pair moved to nfet_01v8_lvt, and the tail now sits at 0.29 V.
   * - The block drew 88 µA with ``en`` low.
     - The divider switch sat at the bottom, so ``vmid`` rose to vdd and the input pair conducted from its load into the clamped ``cp_gate``.
     - The switch moved to the top of the divider. ``vmid`` now falls to vss in power-down, and the block draws 2 nA.
   * - The outputs leaked 0.1 to 0.3 µA for microseconds after ``en`` fell.
     - Every clamp was fast, and the falling ``vcas`` and ``nref`` coupled the cascode middle nodes to −0.18 V.
     - ``vcas`` is clamped about 20 times slower than ``nref``, so the middle nodes stay at +0.13 V.
   * - ``off_ua`` read 0.1 µA in the transient.
     - The consumer's diode has no DC path once the mirror is off, so its node relaxes toward vdd for many microseconds.
     - ``off_ua`` is taken from a DC operating point with ``en`` low.

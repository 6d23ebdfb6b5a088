Block interfaces
================

This page gives the levels, bias and naming that every SAPTX block keeps, so
that a block can be designed and benched on its own and still drop into the
lane. The block list, ports and current budgets are those of the architecture
tables. A port list may be extended where a design needs it, and the extension
is listed in the block's file and in the table at the end of this page.

Supplies
--------

=====  =======  ==================  ============================================
Net    Nominal  Range               Devices
=====  =======  ==================  ============================================
vcc    2.5 V    2.375 to 2.625 V    npn13G2, sg13_hv MOS, rppd loads and terminations
vdd    1.2 V    1.14 to 1.26 V      sg13_lv MOS, kit standard cells
gnd    0 V                          substrate (HBT ``bn``, rppd ``bn``)
=====  =======  ==================  ============================================

Every supply source in a bench is written from the corner parameters
``{vcc}`` and ``{vdd}``. Device limits at every corner:

* npn13G2: Vce at most 1.6 V, base-collector forward bias at most 0.3 V.
  These hold in standby, at start-up with both supplies up before en rises,
  and while enabled. They are not held while en falls with both supplies up,
  or while a supply ramps with en high. The bias block's replica devices can
  then pass 0.3 V of base-collector forward bias, and briefly 1.6 V of Vce.
  No bench of the project runs these edges.
* sg13_lv: at most 1.32 V between any two terminals. Anything that touches a
  vcc node is an HBT or an sg13_hv device.
* At most two stacked HBT levels in a CML gate.

Signal levels
-------------

=====================  ========================  ===========================  =============
Signal                 High level                Single-ended swing           Domain
=====================  ========================  ===========================  =============
CML data               vcc                       250 mV (195 to 320 mV)       vcc
CML clock              vcc - 0.95 V common mode  250 mV (200 to 350 mV)       vcc
Predriver output       vcc - Vbe - 0.15 V        at least 200 mV              vcc
CMOS                   vdd                       rail to rail                 vdd
=====================  ========================  ===========================  =============

CML data outputs come straight off rppd collector loads, so the next stage's
upper (data) pair takes them directly. The final muxes swing less, about 200
to 230 mV over the corners, to keep their switching pairs' base-collector bias
under 0.3 V at fast_cold. Clocks come from emitter followers in
``clk_buffer`` and drive the lower (clock) pair of latches and muxes, which
sits about 0.85 to 1.0 V below vcc. ``clk_buffer`` takes its input at CML data
levels, so ``dcc`` drives it straight from its collector loads. The predriver's followers
shift 0.15 V further down to keep the FFE switching pairs' base-collector bias
under 0.3 V with the output cascode's base near vcc - 0.37 V.

Bias
----

Every tail under an HBT pair is an sg13_hv nMOS sink, so that no thin-oxide
device sees the vcc rail when the bias is disabled and the follower outputs
drift up. Two kinds of unit sink gate leave the ``bias`` block:

.. code-block:: spice

   XMt tail bias vss vss sg13_hv_nmos w=16u l=1u m=N       ; N x 100 uA, follows 1/rppd
   XMt tail ffe_bias vss vss sg13_hv_nmos w=16u l=1u m=10  ; 1 mA, absolute (FFE segments only)

The ``bias`` unit comes from the bandgap core through rppd, so it follows
1/rppd. Every CML stage uses it, because its swing is I·R on rppd loads. The
unit gives 100 uA within about 6% for a drain at 0.4 V or more (about 0.97 V
of gate drive at typical, 1.03 V at slow_cold). Blocks scale their tails with
``m``.

The ``ffe_bias`` unit is absolute. The block holds its ``rext`` pin at a
reference of 1.0 V, a fixed fraction of the bandgap voltage, so the external
resistor sets the unit (``vref``/``rext``, 100 uA with 10.0 kohm). Three
replica segments, each a tenth of an FFE segment on one predriver's outputs,
regulate ``ffe_bias`` so that one sink unit carries that current at the FFE
tail's own voltage. The FFE sinks are not saturated at the cold corners, so
the bank current would otherwise depend on the tail voltage.

The ``bias`` block makes every line:

=====================  ==========================================  ==========================================
Line                   Level                                       Serves
=====================  ==========================================  ==========================================
``bias``               sg13_hv unit sink gate, 100 uA (1/rppd)     every CML tail, follower and DAC
``ffe_bias``           sg13_hv unit sink gate, absolute            FFE segment sinks
``vcas``               vcc - 0.40 V, vcc-referenced                output cascode bases
``cmos2cml_vcas``      vcc - 0.6 V, vcc-referenced                 cmos2cml cascode bases
``cmos2cml_vclamp``    1.1 V plus a clamp's Vgs, above vss         cmos2cml drain clamp gates
``enh``                en shifted to vcc levels                    sg13_hv pMOS switches
=====================  ==========================================  ==========================================

``vcas`` is a replica of the low pad. That level is the absolute FFE current
times the calibrated termination below vcc, so it follows neither rppd nor
temperature. A ``bias`` unit through an rppd resistor gives a drop of the
same kind. ``cmos2cml_vclamp`` is built from 20 uA through a double-width
copy of the clamp and 55 kohm, so that a clamp carrying its 10 uA bleed
holds the thin-oxide drain near 1.1 V at any vcc and temperature.

The ``rext`` pin takes a 0.1% resistor of 10.0 kohm to vss on the board. It
sits at 1.0 V and carries 100 uA.

With ``en`` low, ``bias``, ``ffe_bias`` and ``cmos2cml_vclamp`` go to vss,
``vcas`` goes to vcc and ``cmos2cml_vcas`` is held at 0.72 vcc by a divider.

Clocks and bench sources
------------------------

The bench supplies every clock through a real source impedance, and all rising
edges coincide at t = 0.

=====================  =========================  =====================  ==================
Clock                  Bench form                 20 to 80% edge         Enters
=====================  =========================  =====================  ==================
ck5g                   CML data levels, 50 ohm    25 ps                  dcc
ck2g5, ck1g25          CML data levels, 50 ohm    40 ps                  clk_buffer
ph0, ph90, ph180,      CMOS, 100 ohm              80 ps                  phase_buffer
ph270
=====================  =========================  =====================  ==================

A PULSE source's 0 to 100% time is the 20 to 80% time divided by 0.6.

Bit order
---------

Bit 0 of each 32-bit word ``d[31:0]`` leaves the pads first. The tree is wired
so that the serial order falls out of plain binary interleaving:

* sel4 ``j`` (0 to 7) takes ``d[j]``, ``d[j+8]``, ``d[j+16]`` and ``d[j+24]`` on
  its inputs ``d0`` to ``d3``, and window ``k`` (ph(90k) rise to the next phase's
  rise) puts ``d[8k+j]`` on its output.
* 8:4 stream ``i`` (0 to 3) interleaves sel4 ``i`` first and sel4 ``i+4`` second.
* 4:2 stream ``e`` interleaves 8:4 streams 0 and 2; stream ``o`` interleaves 1 and 3.
* The final muxes interleave ``e`` first and ``o`` second.

Parasitics
----------

Every MOS device is given its junction areas and perimeters (``as``, ``ad``,
``ps``, ``pd``), every HBT and rppd resistor has its substrate pin on gnd, and
resistors and capacitors are the kit's rppd and cap_cmim. Long nets carry a
wire capacitance to gnd that is an estimate, written as a plain capacitor with
the comment ``wire load estimate`` and its length.

Loop comparators
----------------

``zcal`` and ``dcd_detector`` answer the logic's two loops. Each has a
StrongARM latch behind a preamp, strobed by the logic on vdd levels: the latch
evaluates while ``strobe`` is high and resets while it is low, and its
set-reset stage holds ``out`` through the reset. ``valid`` rises once the
latch has decided and falls with ``strobe``. Both blocks take the CML unit
gate on ``bias`` for their preamp tail (50 uA), and ``dcd_detector`` also for
its limiter (0.4 mA).

========================  =====================================================================
Signal                    Meaning
========================  =====================================================================
zcal ``out``              high when the replica leg at the trim code reads above the reference
zcal ``code3..code0``     the trim code on vdd levels, as the logic drives the lane's ``trim``
zcal ``extend0``          high switches one more LSB leg in, so code 0 reads as code -1
zcal ``extend1``          high switches one LSB leg out, so code 15 reads as code 16
dcd_detector ``out``      high in chop 0 when the 5 GHz clock's duty reads above 50%, high in
                          chop 1 when it reads below
dcd_detector ``chop``     on vdd levels; high swaps the limited clock's two sides ahead of the
                          filter
========================  =====================================================================

The replica in ``zcal`` is one side of the termination at 1/10 scale, with
its own level shifters, so its switches see the same 0 and vcc gate levels as
the termination's. It sits in series with a 5.6 kohm on-chip resistor and the
external reference at ``rref``, which goes to board vss. A half-LSB leg that
is always on makes the replica at code k read as the termination at code
k - 1/2, so the logic's search, which keeps the highest code that reads
below the reference, ends on the code nearest 500 ohm, that is 100 ohm
differential. ``rref`` carries its own ``pad_esd`` in the lane top.

The preamp input pair of ``zcal`` is sg13_hv. Its gates sit at about
vcc / 2.5 (1.0 V) in normal use and with the bias off, and rise to about
2 vcc / 2.5 (2.1 V at fast_cold) when ``rref`` is open. An open ``rref`` reads
below the reference at every code and a shorted one reads above it, so the
search ends at an end code and the logic's end-code check flags the fault.

``dcd_detector`` limits the 5 GHz clock with an HBT pair, scales each side by
0.477, filters it (5 ns ahead of the chopper and 12 ns behind it) and compares
the two sides. Allow at least 60 ns after a chop toggle or a dcc code change
before the strobe. The logic waits 1.5 us.

=================  ===========  ==========  ============================================
Block              vcc          vdd         Gain
=================  ===========  ==========  ============================================
zcal               0.44 mA      0.09 mA     2.3 mV at the preamp input for one code step
dcd_detector       0.44 mA      0.05 mA     2.3 mV at the filter for 1% of duty
=================  ===========  ==========  ============================================

The currents are those of an operating point at typ with the strobe low, and
the gains come from the termination and dcd benches at typ (schematic).

Extended ports and parameters
-----------------------------

====================  ==========================================  ============================================
Block                 Addition                                    Reason
====================  ==========================================  ============================================
bias                  ports ``rext``, ``enh``,                    external resistor pin, vcc-level enable, the
                      ``cmos2cml_vcas``, ``cmos2cml_vclamp``,     cmos2cml cascode and clamp lines, the FFE sink
                      ``ffe_bias``, ``pre_p`` to ``post_n``       gate and the predriver outputs its replicas read
cmos2cml              ports ``vcas``, ``vclamp``                  cascode base and drain clamp gate
cml_latch, cml_mux    parameters ``tail`` (units), ``load`` (l)   one cell serves 0.4, 0.8 and 1.5 mA
clk_buffer            parameter ``size``                          5 mA for 5 GHz, 2 mA for the others
decap                 parameter ``units`` (100 pF each)           8 on vdd, 1 on vcc
tx_output (parent)    ``en_main0..15``, ``en_post0..5``,          one enable per segment; a termination
                      ``en_pre0..2``, ``code3..code0``            code bit high turns its leg off
saptx_lane (top)      port ``rext`` after ``en``                  the board's precision resistor
saptx_lane (top)      ports ``rref`` to ``dcd_valid`` after       the calibration reference and the loop
                      ``rext``, in the order of the lane top      comparators' pins to the logic
zcal                  ports ``extend1``, ``extend0``, ``valid``,  end-code check, decision flag and preamp tail
                      ``bias``
dcd_detector          ports ``valid``, ``bias``                   decision flag, limiter and preamp tails
====================  ==========================================  ============================================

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
* sg13_lv: at most 1.32 V between any two terminals. Anything that touches a
  vcc node is an HBT or an sg13_hv device.
* At most two stacked HBT levels in a CML gate.

Signal levels
-------------

=====================  ========================  ===========================  =============
Signal                 High level                Single-ended swing           Domain
=====================  ========================  ===========================  =============
CML data               vcc                       250 mV (200 to 320 mV)       vcc
CML clock              vcc - 0.95 V common mode  250 mV (200 to 350 mV)       vcc
Predriver output       vcc - Vbe - 0.15 V        at least 200 mV              vcc
CMOS                   vdd                       rail to rail                 vdd
=====================  ========================  ===========================  =============

CML data outputs come straight off rppd collector loads, so the next stage's
upper (data) pair takes them directly. Clocks come from emitter followers in
``clk_buffer`` and drive the lower (clock) pair of latches and muxes, which
sits about 0.85 to 1.0 V below vcc. ``clk_buffer`` takes its input at CML data
levels, so ``dcc`` drives it straight from its collector loads. The predriver's followers
shift 0.15 V further down to keep the FFE switching pairs' base-collector bias
under 0.3 V with the output cascode's base near vcc - 0.37 V.

Bias
----

Every tail under an HBT pair is an sg13_hv nMOS sink, so that no thin-oxide
device sees the vcc rail when the bias is disabled and the follower outputs
drift up. The ``bias`` port carries the gate voltage of the unit sink:

.. code-block:: spice

   XMt tail bias gnd gnd sg13_hv_nmos w=16u l=1u m=N   ; N x 100 uA

The unit gives 100 uA within about 6% for a drain at 0.4 V or more (about 0.97 V
of gate drive at typical, 1.03 V at slow_cold). Blocks scale their tails with
``m``. A block bench makes ``bias`` with one diode-connected unit fed by a
100 uA bench source until the ``bias`` block exists.

The ``bias`` block makes every line:

==================  ==================================  ==========================================
Line                Level                               Serves
==================  ==================================  ==========================================
``bias``            sg13_hv unit sink gate, 100 uA      every tail sink
``vcas``            vcc - 0.37 V, vcc-referenced        output cascode bases
``cmos2cml_vcas``   vcc - 0.74 to 0.83 V                cmos2cml cascode bases
``enh``             en shifted to vcc levels            sg13_hv pMOS switches
==================  ==================================  ==========================================

With ``en`` low, ``bias`` and ``cmos2cml_vcas`` go to gnd and ``vcas`` to vcc.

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

Extended ports and parameters
-----------------------------

====================  ==========================================  ============================================
Block                 Addition                                    Reason
====================  ==========================================  ============================================
bias                  ports ``enh``, ``cmos2cml_vcas``            vcc-level enable and the cmos2cml cascode line
cmos2cml              port ``vcas``                               cascode base from ``cmos2cml_vcas``
cml_latch, cml_mux    parameters ``tail`` (units), ``load`` (l)   one cell serves 0.4, 0.8 and 1.5 mA
clk_buffer            parameter ``size``                          5 mA for 5 GHz, 2 mA for the others
decap                 parameter ``units`` (100 pF each)           8 on vdd, 1 on vcc
tx_output (parent)    ``en_main0..15``, ``en_post0..5``,          one enable per segment; a termination
                      ``en_pre0..2``, ``code3..code0``            code bit high turns its leg off
====================  ==========================================  ============================================

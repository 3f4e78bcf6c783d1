================
Chevlo datasheet
================

Capless 1.2 V low-dropout regulator for a SerDes lane supply, SKY130 1.8 V devices.

1. Description and block diagram
================================

Chevlo regulates 1.2 V for the analog supply of one SerDes lane from an input of
1.6 V to 1.95 V. It needs no output capacitor of its own, because the loop is
stable on the 200 pF of on-die capacitance that the lane presents. The RANGE pin
selects a low range of 5 uA to 1 mA for an idle lane or a high range of 50 uA to
10 mA for a running CDR. The 0.6 V reference is supplied from outside the block.

The error amplifier is a folded cascode with a PMOS input pair. It drives the gate
line of a segmented pfet pass array, and the loop is closed through a 1:1 poly
divider. One Miller capacitor from VOUT to the gate line compensates the loop.
RANGE sets the enabled pass width and the fixed tail of the amplifier together. A
sense finger in every pass segment returns a fixed fraction of the load current to
the tail and the folding sinks of the amplifier, so the crossover frequency follows
the output pole across each range. The folding sink under the mirror's diode takes
2.5 % more of that sensed current than the other sink (10 % in the low range), which
gives the loop from the gate line through the sense fingers back to the gate line a
negative sign at every corner and over mismatch. A class-B current-mode booster senses the slope
of VOUT through MIM capacitors and drives the gate line during the first tens of
nanoseconds of a load step. The booster runs at a fifth of its bias in the low
range, and its pull-up half stops once a replica finger of the pass array shows
that the array carries a light load. A half that fires holds the other half off
until about 25 ns after it stops, so the rebound inside a load edge does not fire
the other half. The pull-up half also drives a class-B sink on VOUT, bounded at
1.2 mA in the high range and a fifth of that in the low range, which takes down
the overshoot of a load release while the gate line is lifted. The sink idles at
its leakage.

The divider is a tapped string, and the static code TRIM[4:0] picks the tap that
reaches FB, so code 16 is the untrimmed output and one code moves it by about
2.4 mV. The code comes from the register ``chevlo_trim``, which READY holds at
code 16 until the bias has started (section 8).

The block diagram below shows the five blocks and their signals.

::

        VIN ──────────┬──────────────┬──────────────────────────┐
                      │              │                          │
                ┌─────┴─────┐  ┌─────┴──────┐   GATE   ┌────────┴────────┐
                │   bias    │  │ error amp  ├────┬─────┤ pass array      │
                │ const-gm  ├─►│ folded     │    │     │ 8 x 300 um pfet │
                │ + start   │  │ cascode    │◄───┼─────┤ sense fingers   │
                └─────┬─────┘  └──┬───┬─────┘SNST│SNSF │ range sequencer │
                      │           │   │ FB  ┌────┴───┐ └────────┬────────┘
    VREF 0.6 V ───────┼───────────┘   │     │ Cc     ├──────────┤ VOUT
    RANGE ────────────┼── pass array, │     │ booster│          │
    READY ◄───────────┤   amplifier   │     └────┬───┘    ┌─────┴─────┐
                      │               └──────────┼────────┤ divider   │
                      │                          │        │ trim taps ├─── TRIM[4:0]
        VSS ──────────┴──────────────────────────┴────────┴───────────┘

1.1 Blocks
----------

The top cell places five blocks, each a subcircuit of its own file in ``ip/``, and
their ports are listed below. The top cell joins VSNS of the compensation to VOUT
and EN to TAILHI.

The bias ``chevlo_bias`` is a constant-gm core with a cascoded 1:4 pair and a
start-up chain. Its outputs sink fixed currents from the diode-connected pfets of
the blocks they feed, and the amplifier's current adds a falling part from a CTAT
string so that the amplifier's bias stays flat with temperature. A MOS capacitor
from VIN couples the input ramp onto the start node, so the core starts during a
fast ramp instead of waiting for the weak chain. READY rises once the core carries
current, and a capacitor on its sense node holds it low while the ramp couples that
node up.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - IEA
     - current sink
     - 0.5 uA from the amplifier's bias diode
   * - IBST
     - current sink
     - 0.2 uA from the booster's bias diode
   * - ISEQ
     - current sink
     - 0.1 uA from the range sequencer's starving reference
   * - READY
     - output
     - high once the core carries current, CMOS at VIN levels

The error amplifier ``chevlo_ea`` is a folded cascode with a pfet input pair. FB
drives the diode side of the fold, so GATE rises with FB. SNST is the tail node
itself, and the sense fingers of the pass array source the sensed load current
straight into it. SNSF is a second sense current, mirrored into the folding sinks
at 0.6 of itself a sink, so each sink carries more sensed current than its input
device delivers. The sensed sinks and their diode are unit fingers, so each ratio
is a finger count and holds at every corner. One finger more under the mirror's
diode gives the loop from GATE through the sense fingers, tail, sinks and mirror
back to GATE a negative sign. In the low range only the first segment's two sense
fingers carry the load, and their ratio spreads by 13 % (one sigma) over mismatch,
so the low range adds 0.1 of SNSF to each sink.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - VREF
     - input
     - 0.6 V reference, input pair gate
   * - FB
     - input
     - divider tap, input pair gate
   * - GATE
     - output
     - gate line of the pass array
   * - IEA
     - bias
     - bias diode, 0.5 uA drawn by the bias
   * - TAILHI
     - input
     - high-range tail select from the sequencer
   * - SNST
     - input
     - tail node, fed by the sense fingers of the pass array
   * - SNSF
     - input
     - sense current for the folding sinks

The compensation ``chevlo_comp`` holds the Miller capacitor from VOUT to the gate
line and a class-B slew booster. Each booster half senses VSNS through a MIM into a
node biased at 4 uA. The pull-down half's node, behind 2.5 pF, is regulated: a
common-gate nfet_01v8_lvt passes the sensed current into a pfet_01v8_lvt diode, and
an inverting stage from the node, loaded by replicas of itself and of the
common-gate device and damped against the sense capacitor, drives that device's
gate. The node's conductance is then the diode's times one plus the stage's gain of
about 4.7, and the node sits a gate voltage above VSS. A copy of 2.06 to 2.19 times
the diode runs against a 12 uA sink, so the half's output mirror sees nothing until
the sensed current passes about 2 uA, and the excess goes onto GATE at x5. The
pull-up half, behind 4.4 pF, senses into an nfet diode from VSS, and its x2 copy
runs against a 10 uA source, so it answers once the sensed current passes 1 uA, at
x8 onto GATE. EN sets the bias, and the low range runs the booster at a fifth of it,
with dead zones of 3.4 uA and 3 uA plus 1 uA from EN. The pull-up half stops once a
replica finger of the pass array carries less than its fixed sink, so after a load
release the gate line stops near the level of a light load instead of near VIN. A
half that fires holds the other off for about 25 ns after it stops, and the pull-up
half also drives a bounded sink on VOUT. VSNS is a pin of its own so that a bench
can quiet the booster without touching the Miller path. Sizes marked (sized) in its
netlist come from the recorded sizing run (``sizing/runs/chevlo``).

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - VOUT
     - inout
     - output, Miller capacitor and output sink
   * - VSNS
     - input
     - booster sense, VOUT in the top cell
   * - GATE
     - inout
     - gate line
   * - IBST
     - bias
     - bias diode, 0.2 uA drawn by the bias
   * - EN
     - input
     - high-range select, TAILHI in the top cell

The pass array ``chevlo_pass`` holds eight pfet segments of 300 um. Segment 0 is
always on, and segments 1 to 7 each have a transmission gate to the gate line and
a pull-up that holds the segment off. Each segment has two sense fingers, one into
SNST and one into SNSF. The range sequencer is a chain of seven steps starved from
ISEQ, so a RANGE edge switches the segments in or out one at a time. Each step
follows the step below it while RANGE is high and the step above it while RANGE is
low, so the segments close 1 to 7 and open 7 to 1, and a RANGE edge in mid-sequence
turns the chain round from wherever it stands. A segment's gate switch closes on
starved edges over a few hundred nanoseconds, so the loop takes the segment's gate
charge as it arrives, and these edges move only while RANGE is high, so a switch
never closes after RANGE has fallen. The switch opens at once. TAILHI rises with
RANGE or with segment 1's release and falls only once segment 1 is pulled up
again, so the high-range tail is on while any segment is closed.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input supply and ground
   * - GATE
     - input
     - gate line from the amplifier and booster
   * - VOUT
     - output
     - drains of the segments
   * - RANGE
     - input
     - range select, CMOS at VIN levels
   * - ISEQ
     - bias
     - starving reference diode, 0.1 uA drawn by the bias
   * - SNST
     - output
     - sense current into the amplifier's tail
   * - SNSF
     - output
     - sense current into the amplifier's folding sinks
   * - TAILHI
     - output
     - high-range tail select

The divider ``chevlo_div`` has six 25 kOhm units above and six below a string of
32 trim units. TRIM[4:0] selects one of the 32 taps through a binary tree of nfet
switches, so the code is monotonic by construction and no switch carries DC
current. Code 16 is the middle tap (FB/VOUT = 1/2), and a speed-up MIM from VOUT to
FB holds the ratio past the loop crossover.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - supply of the trim inputs' inverters, and ground
   * - VOUT
     - input
     - top of the string
   * - FB
     - output
     - selected tap, to the amplifier
   * - TRIM4 to TRIM0
     - input
     - trim code, CMOS at VIN levels

2. Ports
========

The top cell ``chevlo`` has the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 54

   * - Port
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.6 V to 1.95 V
     - input and analog supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 0.6 V, MOS gate, from at most 1 kOhm
     - reference
   * - RANGE
     - input
     - CMOS at VIN levels
     - 0 selects the low range, 1 the high range
   * - TRIM4 to TRIM0
     - input
     - CMOS at VIN levels
     - trim code TRIM[4:0], static; code 16 is the untrimmed output (section 8)
   * - VOUT
     - output
     - 1.2 V
     - regulated output, into 200 pF and the load
   * - READY
     - output
     - CMOS at VIN levels
     - high once the bias has started; drives the trim register's reset

After a rising edge on RANGE the pass segments are switched in one at a time.
After a falling edge they are taken out in the reverse order and the high-range
tail of the amplifier is released. The switching time t_RANGE is 20 us. From each
RANGE edge until t_RANGE later the load must stay inside the overlap of the two
ranges, 50 uA to 1 mA, and after t_RANGE it may take any value in the new range.
RANGE may be turned back before a sequence ends. The sequence then runs back from
where it stands, and the load must stay inside the overlap until t_RANGE after the
last RANGE edge.

3. Operating conditions
=======================

The regulator is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Nominal
     - Maximum
   * - Input voltage (VIN)
     - 1.6 V
     - 1.8 V
     - 1.95 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Load current, low range (RANGE = 0)
     - 5 uA
     -
     - 1 mA
   * - Load current, high range (RANGE = 1)
     - 50 uA
     -
     - 10 mA
   * - Load current within t_RANGE of a RANGE edge
     - 50 uA
     -
     - 1 mA
   * - Output capacitance, on die
     -
     - 200 pF
     -
   * - Reference (VREF)
     -
     - 0.6 V
     -
   * - Reference source impedance (VREF)
     -
     -
     - 1 kOhm
   * - Load step edge (rows ``undershoot``, ``undershoot_corners``,
       ``undershoot_top`` and ``pulse_undershoot``)
     -
     - 100 ns
     -

The figures of section 4 are taken with VREF through 1 kOhm. With a 10 kOhm
source the output falls below 1.164 V after the 10 mA to 50 uA release at
ss_cold, so release_low fails there.

Every figure of section 4 is taken at the four sign-off corners below. Resistors
and capacitors follow the process corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Process
     - Input
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - -40 C
     - high
     - high
   * - ss_hot
     - ss
     - 1.6 V
     - 105 C
     - high
     - high
   * - ff_hot
     - ff
     - 1.95 V
     - 105 C
     - low
     - low

A row that is taken at another input names it with its corner (for example
ss_hot, 1.6 V).

4. Electrical characteristics
=============================

Each row of the sign-off configurations is listed with its limit, its worst
figure over the corners and the corner where it occurs. A row marked pending is
on the pending list of the sign-off, and a stretch row gates nothing. Rows of
``signoff/chevlo.toml`` simulate the whole regulator with every block (bias,
amplifier, compensation, pass array and divider) extracted from its layout. The
row of each drawn block's configuration simulates the extracted block alone, and
the row of ``signoff/chevlo_top.toml`` the whole regulator extracted as one cell.

.. begin generated characteristics (doc/datasheet.py)

The table below is generated by ``doc/datasheet.py`` from the sign-off reports of
``signoff run`` on ``signoff/chevlo.toml`` (SIGNOFF OPEN),
``signoff/chevlo_bias.toml`` (SIGNOFF PASS), ``signoff/chevlo_ea.toml`` (SIGNOFF
PASS), ``signoff/chevlo_comp.toml`` (SIGNOFF OPEN), ``signoff/chevlo_pass.toml``
(SIGNOFF PASS), ``signoff/chevlo_div.toml`` (SIGNOFF PASS) and
``signoff/chevlo_top.toml`` (SIGNOFF PASS), on the circuits of commit 4c25627,
2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 14 12 16

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
     - Status
     - Netlist
   * - ``function_tt``
     - whole circuit regulates, worst settled error from 1.2 V, typical
     - at most 36 mV
     - 19.85 mV
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``vout_low``
     - lowest settled output over both load ranges, before trim
     - at least 1.164 V
     - 1.1773 V
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``vout_high``
     - highest settled output over both load ranges, before trim
     - at most 1.236 V
     - 1.1996 V
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``vout_low_mc``
     - lowest settled output, mean - 3 sigma over mismatch
     - at least 1.164 V
     - 1.1699 V
     - tt, 3 sigma of 30 samples
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``vout_high_mc``
     - highest settled output, mean + 3 sigma over mismatch
     - at most 1.236 V
     - 1.2122 V
     - tt, 3 sigma of 30 samples
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``load_reg``
     - output change from 50 uA to 10 mA, high range
     - at most 20 mV
     - 7.947 mV
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``iq_low``
     - quiescent current with bias, amplifier and divider, low range at 5 uA
     - at most 30 uA
     - 17.045 uA
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``iq_high``
     - quiescent current, high range at 50 uA
     - at most 100 uA
     - 43.139 uA
     - tt
     - met (stretch)
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_glitch``
     - largest output excursion at a range switch, either direction
     - at most 50 mV
     - 40.685 mV
     - ss_hot
     - met (stretch)
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``dropout``
     - input minus output at 10 mA where the output has fallen 1% from its regulated value
     - at most 400 mV
     - 135.09 mV
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``undershoot``
     - undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, amplifier and compensation extracted
     - at most 150 mV
     - 125.02 mV
     - ss_cold, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pm_low_5u``
     - loop phase margin, low range, 5 uA
     - at least 45 deg
     - 50.137 deg
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pm_low_1m``
     - loop phase margin, low range, 1 mA
     - at least 45 deg
     - 78.298 deg
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pm_high_50u``
     - loop phase margin, high range, 50 uA
     - at least 45 deg
     - 58.826 deg
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pm_high_10m``
     - loop phase margin, high range, 10 mA
     - at least 45 deg
     - 62.704 deg
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``psr_10k``
     - supply rejection at 10 kHz, 10 mA, 1.6 V input
     - at least 40 dB
     - 52.757 dB
     - ss_cold, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``startup``
     - end of the input ramp to output settled within 3%, low range at 5 uA, bias self-started
     - at most 100 us
     - 15.743 us
     - ss_hot, 100 us ramp
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``leakage_hot``
     - pass array current with its gates at the input, low range, a tenth of the 5 uA minimum load
     - at most 500 nA
     - 2.8417 nA
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``model_undershoot``
     - model undershoot against the transistors on the same load step
     - at most 15 %
     - 5.996 %
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``logic_bench``
     - failed checks of the trim register's self-checking bench around the Verilog-A model
     - at most 0
     - 0
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``logic_reset``
     - outputs of the trim register that are unknown after reset, in Icarus
     - at most 0
     - 0
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``flow_violations``
     - DRC violations of the trim register after routing in the stock OpenROAD flow
     - at most 0
     - 0
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``flow_setup_slack``
     - worst setup slack of the routed trim register, slow and fast corners, 5% derate
     - at least 0 ns
     - 76.64 ns
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``flow_hold_slack``
     - worst hold slack of the routed trim register, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.30794 ns
     - tt
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``trimmed_error``
     - output error from 1.2 V at the end loads of both ranges, code found at 27 C and 1.8 V and held at the corner
     - at most 6 mV
     - 13.26 mV
     - ff_hot
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``trimmed_error_mc``
     - trimmed output error, each mismatch sample trimmed at 27 C and 1.8 V
     - at most 6 mV
     - 11.31 mV
     - tt, sample 1
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``trim_step_min``
     - smallest step of VOUT between adjacent codes, codes 0 to 31, 10 mA
     - at least 1.5 mV
     - 2.23 mV
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``trim_step_max``
     - largest step of VOUT between adjacent codes, codes 0 to 31, 10 mA
     - at most 3.5 mV
     - 2.61 mV
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``fb_leak``
     - leakage of the tap switches into FB, codes 0, 16 and 31, divider alone
     - at most 5 nA
     - 0.016625 nA
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``div_phase``
     - phase of FB/VOUT up to 10 MHz, codes 0, 16 and 31, FB loaded by 1 pF of amplifier gate
     - at most 5 deg
     - 3.9391 deg
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``drive_gain_50u``
     - amplifier current into the held gate line per volt of output error, 0 mV to 150 mV of either sign, 50 uA, high range
     - at most 8.1 uS
     - 6.073 uS
     - ss_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pulse_undershoot``
     - worst undershoot of eight load pulses, 100 ns edges between 50 uA and 10 mA in both orders, 0 ns to 300 ns apart, into 200 pF, 1.6 V input
     - at most 150 mV
     - 147.33 mV
     - ss_hot, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pulse_overshoot``
     - worst overshoot of eight load pulses, 100 ns edges between 50 uA and 10 mA in both orders, 0 ns to 300 ns apart, into 200 pF, 1.6 V input
     - at most 150 mV
     - 112.31 mV
     - ff_hot, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``undershoot_corners``
     - undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, the other corners
     - at most 150 mV
     - 147.51 mV
     - ss_hot, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``step_peak``
     - highest output during the rising load step, 50 uA to 10 mA in 100 ns
     - at most 1.236 V
     - 1.1986 V
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``step_second_min``
     - lowest output after the rebound that follows the undershoot, rising load step 50 uA to 10 mA in 100 ns, 1.6 V input
     - at least 1.164 V
     - 1.053 V
     - ff_hot, 1.6 V
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``release_overshoot``
     - overshoot, 10 mA to 50 uA in 100 ns into 200 pF, 1.6 V input
     - at most 150 mV
     - 112.84 mV
     - ff_hot, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``release_low``
     - lowest output after the falling load step, 10 mA to 50 uA in 100 ns, 1.6 V input
     - at least 1.164 V
     - 1.176 V
     - ss_cold, 1.6 V
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``low_step``
     - undershoot and overshoot, 5 uA to 1 mA and back in 1 us into 200 pF, low range, 1.6 V input
     - at most 150 mV
     - 162.06 mV
     - ss_hot, 1.6 V
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``low_step_settle``
     - end of each 1 us low-range load step to the output back inside 1.164 V to 1.236 V, 1.6 V input
     - at most 5 us
     - 7.665 us
     - ff_hot, 1.6 V
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``line_low``
     - lowest output while the input steps from 1.6 V to 1.95 V and back in 1 us, 1 mA in the low range and 10 mA in the high range
     - at least 1.164 V
     - 1.1112 V
     - ss_hot
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``line_high``
     - highest output while the input steps from 1.6 V to 1.95 V and back in 1 us, 1 mA in the low range and 10 mA in the high range
     - at most 1.236 V
     - 1.2385 V
     - ss_hot
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``line_light_high``
     - highest output while the input rises from 1.6 V to 1.95 V in 1 us at 50 uA, high range
     - at most 1.236 V
     - 1.3956 V
     - ss_hot
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_up_time``
     - RANGE rise to the last segment's gate switch closed
     - at most 20 us
     - 17.794 us
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_down_time``
     - RANGE fall to the amplifier's high-range tail released
     - at most 20 us
     - 18.329 us
     - ss_cold
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_turn_glitch``
     - largest output excursion from the level settled before the first RANGE edge, RANGE turned back at three points of either sequence, at the first switch, inside the fifth switch's break-before-make gap and just after the sixth switch, 50 uA and 1 mA
     - at most 50 mV
     - 44.324 mV
     - ff_hot, load=1m
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_turn_tail``
     - time during which any segment's CLOSE is above a tenth of the input while TAILHI is below nine tenths, RANGE turned back in either sequence, 50 uA and 1 mA
     - at most 0 ns
     - 0 ns
     - tt, load=50u
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_turn_pulses``
     - TAILHI rises that do not come within 100 ns of a RANGE rise, RANGE turned back in either sequence, 50 uA and 1 mA
     - at most 0
     - 0
     - tt, load=50u
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_turn_against``
     - segment switches that close while RANGE is low or open while it is high, more than 100 ns after its last edge, RANGE turned back in either sequence, 50 uA and 1 mA
     - at most 0
     - 0
     - tt, load=50u
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``range_turn_end``
     - last RANGE edge of a turned sequence to its end, segment 7 closed after a rise or the tail released after a fall, 50 uA and 1 mA
     - at most 20 us
     - 15.625 us
     - ss_cold, load=1m
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``start_trim_code``
     - code on TRIM at the end of the start-up run, from the trim register's power-on reset with its host idle
     - at least 16, at most 16
     - 16
     - tt, 1 us ramp
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``reset_ramp_1ms``
     - code on TRIM after a 1 ms input ramp, bias and trim register cells alone, host idle
     - at least 16, at most 16
     - 16
     - tt, 1 ms ramp
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``brownout_code``
     - 1 when the code after an input dip is neither the shifted-in 5 nor the reset 16, dips to 0.3 V to 1.3 V for 10 us, bias and register cells alone
     - at most 0
     - 0
     - tt, vdip=0.3
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``startup_high``
     - end of a 1 us input ramp to output settled within 3%, RANGE rising with the input, high range at 50 uA
     - at most 100 us
     - 12.144 us
     - ss_cold, hirange=1, 1 us ramp
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``pm_high_10m_mc``
     - loop phase margin, high range, 10 mA, every mismatch sample
     - at least 45 deg
     - 57.603 deg
     - tt, sample 18
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``iq_high_corners``
     - quiescent current, high range at 50 uA, every corner
     - at most 100 uA
     - 54.257 uA
     - ff_hot
     - met (stretch)
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``boost_idle``
     - booster current into a gate line held at 0.9 V, output at rest
     - at most 10 nA
     - 1.6368 nA
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``boost_idle_mc``
     - booster current into the held gate line at rest, every mismatch sample
     - at most 10 nA
     - 0.55348 nA
     - tt, sample 3
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``sink_idle``
     - output sink current from VOUT at rest, both ranges
     - at most 100 nA
     - 0.43751 nA
     - ff_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``sink_idle_mc``
     - output sink current from VOUT at rest, every mismatch sample
     - at most 100 nA
     - 0.073899 nA
     - tt, sample 13
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``step_settle``
     - rising and falling 100 ns steps, high range, back within 12 mV of the final value 1 us after the edge ends
     - at most 12 mV
     - 34.565 mV
     - ss_hot
     - missed, pending
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``loop_sign``
     - phase of the return ratio at 10 mHz from negative feedback, worst of the four loads
     - at most 30 deg
     - 0.004 deg
     - ss_hot
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``loop_sign_mc``
     - phase of the return ratio at 10 mHz from negative feedback, 1 mA low and 10 mA high, every mismatch sample
     - at most 30 deg
     - 0.001 deg
     - tt, sample 1
     - met
     - bias, amplifier, compensation, pass array and divider extracted
   * - ``bias_start``
     - start of a 1 us input ramp to IEA within 3 % of its settled value and READY high, each output into its next stage's input diode
     - at most 10 us
     - 6.3845 us
     - ff_hot
     - met
     - bias extracted
   * - ``ea_gain``
     - amplifier DC gain, FB to GATE, at the sense bias of a 10 mA load, high range
     - at least 60 dB
     - 62.472 dB
     - ss_cold
     - met
     - amplifier extracted
   * - ``boost_delay``
     - droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step into 200.5 pF
     - at most 20 ns
     - 16.59 ns
     - ss_hot
     - met
     - compensation extracted
   * - ``lag_down``
     - pull-down half, ramp start to 63.2 % of the diode node's move, slow droop ramp on VSNS, high range
     - at most 10 ns
     - 10.67 ns
     - ss_hot, lag=1
     - missed, pending
     - compensation extracted
   * - ``lag_up``
     - pull-up half, ramp start to 63.2 % of the diode node's move, slow rising ramp on VSNS, high range
     - at most 14 ns
     - 84.08 ns
     - ss_cold, lag=1
     - missed, pending
     - compensation extracted
   * - ``sense_ring_down``
     - largest overshoot of the pull-down half's diode node past its settled move, slow droop ramp on VSNS, both ranges
     - at most 10 %
     - 10.012 %
     - tt, lag=1
     - missed, pending
     - compensation extracted
   * - ``sense_ring_up``
     - largest overshoot of the pull-up half's sense node, its own diode node, past its settled move, slow rising ramp on VSNS, both ranges
     - at most 10 %
     - 1.2586 %
     - ff_hot, lag=1
     - met
     - compensation extracted
   * - ``gate_cap``
     - gate-line capacitance of the array, every segment closed, 10 mA into VOUT held at 1.2 V, 1 MHz
     - at most 6.5 pF
     - 4.4223 pF
     - ss_cold
     - met
     - pass array extracted
   * - ``div_phase``
     - phase of FB/VOUT up to 10 MHz, codes 0, 16 and 31, FB loaded by 1 pF of amplifier gate
     - at most 5 deg
     - 3.9391 deg
     - ff_hot
     - met
     - divider extracted
   * - ``undershoot_top``
     - undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, the whole regulator extracted as one cell
     - at most 150 mV
     - 125.18 mV
     - ss_cold, 1.6 V
     - met
     - whole regulator as one cell extracted

.. end generated characteristics

4.1 Transient figure of merit
-----------------------------

The figure of merit K weighs the undershoot on the load step against the
quiescent current that holds it there, for a comparison with regulators of other
output capacitors and load steps.

.. begin generated merit (doc/datasheet.py)

The table below gives the transient figure of merit K = C_L dV_out I_q / dI_load^2
at each corner. It is generated by ``doc/datasheet.py`` from the sign-off report of
``signoff run`` on ``signoff/chevlo.toml`` (SIGNOFF OPEN), on the circuits of commit
4c25627, 2026-12-22. C_L is 200 pF and dI_load is 9.95 mA (10 mA less 50 uA). dV_out
is the corner's undershoot at a 1.6 V input (figure ``step.undershoot_mv``, rows
``undershoot`` and ``undershoot_corners``), and I_q is the high-range quiescent
current at 50 uA (figure ``dc.iq_high_ua``, rows ``iq_high`` and
``iq_high_corners``). Both figures come from the transistor circuit with the bias,
amplifier, compensation, pass array and divider extracted from their layout.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - dV_out, 1.6 V input
     - I_q, high range at 50 uA
     - K
   * - tt
     - 133.334 mV
     - 43.1393 uA
     - 11.6 ps
   * - ss_cold
     - 125.024 mV
     - 35.8933 uA
     - 9.07 ps
   * - ss_hot
     - 147.507 mV
     - 42.8988 uA
     - 12.8 ps
   * - ff_hot
     - 145.322 mV
     - 54.2573 uA
     - 15.9 ps

.. end generated merit

5. Typical curves
=================

.. begin generated curves (doc/datasheet.py)

The load step below is the ``step`` bench at tt, ss_cold and ff_hot with a 1.6 V
input, from transistor simulation, bias, amplifier, compensation, pass array and
divider extracted (the sign-off run of ``.ci/run`` on a clean clone of commit
724151d, 2026-12-22).

.. image:: curve_load_step.png
   :alt: load step

The load pulse below is the ``step_pulse`` bench at tt, ss_cold and ff_hot with a
1.6 V input, the up and down pulses whose edges are 100 ns apart, from transistor
simulation, bias, amplifier, compensation, pass array and divider extracted (the
sign-off run of ``.ci/run`` on a clean clone of commit 724151d, 2026-12-22).

.. image:: curve_load_pulse.png
   :alt: load pulse

The low-range load step below is the ``low_step`` bench at tt, ss_cold and ff_hot
with a 1.6 V input, from transistor simulation, bias, amplifier, compensation, pass
array and divider extracted (the sign-off run of ``.ci/run`` on a clean clone of
commit 724151d, 2026-12-22).

.. image:: curve_low_step.png
   :alt: low-range load step

The loop gain and phase below are the ``loop`` bench at tt at its four loads, from
transistor simulation, bias, amplifier, compensation, pass array and divider
extracted (the sign-off run of ``.ci/run`` on a clean clone of commit 724151d,
2026-12-22). The two injections are combined by Tian's method.

.. image:: curve_loop_gain.png
   :alt: loop gain and phase

The supply rejection below is the ``psr`` bench at the four corners with a 1.6 V
input and a 10 mA load, from transistor simulation, bias, amplifier, compensation,
pass array and divider extracted (the sign-off run of ``.ci/run`` on a clean clone
of commit 724151d, 2026-12-22).

.. image:: curve_psr.png
   :alt: supply rejection

The start-up below is the ``start`` bench at tt with input ramps of 1 us and 100 us,
from transistor simulation, bias, amplifier, compensation, pass array and divider
extracted (the sign-off run of ``.ci/run`` on a clean clone of commit 724151d,
2026-12-22). The bench loads VOUT with an ideal current source that ramps with the
input, which pulls VOUT below ground before the bias starts on the slow ramp.

.. image:: curve_startup.png
   :alt: start-up

The range switch below is the ``dc`` bench at tt, from transistor simulation, bias,
amplifier, compensation, pass array and divider extracted (the sign-off run of
``.ci/run`` on a clean clone of commit 724151d, 2026-12-22). The load is 1 mA from
the rising edge and moves to 10 mA exactly t_RANGE later, and it is 50 uA from the
falling edge and moves to 5 uA exactly t_RANGE later, both in 1 us.

.. image:: curve_range_switch.png
   :alt: range switch

The output against the trim code below is the ``trim`` bench's sweep of every code
at 10 mA in the high range, at each corner's own temperature and supply, from
transistor simulation, bias, amplifier, compensation, pass array and divider
extracted (the sign-off run of ``.ci/run`` on a clean clone of commit 724151d,
2026-12-22). The grey lines are the 3 % band.

.. image:: curve_trim_code.png
   :alt: output against trim code

.. end generated curves

6. Layout
=========

Every block is drawn by the klayout.db scripts of the project (``make layout``) as
plain shapes from its netlist, and the top cell ``chevlo`` places the five blocks and
wires them. Rows of fingers carry dummies at both ends. In the amplifier the input
pair is common centroid over two rows and the sensed sinks over four, with their
diode in the middle of each row, and the other matched pairs are interdigitated
around a shared source. The booster's MIM array is common centroid inside a dummy
ring tied to VSS. The bias has its 1:4 pair common centroid over three rows and each
of its resistors in a row with a dummy on either side. The pass array is one segment
of ten 30 um fingers, with its two sense fingers in the middle of the row between
dummies of their own width, drawn once and placed eight times, beside the gate switch
and the sequencer step, each drawn once and placed seven times. VIN and VOUT run on
4 um met4 straps along the array. The straps, each segment's tracks and the top
cell's VIN and VOUT wiring are sized for 10 mA at 105 C with half the current density
that the kit's technology LEF gives at 90 C (2.8 mA/um on met1 and met2, 6.8 mA/um on
met3 and met4, 0.29 mA a via and 0.48 mA a via2 or via3). The tightest place is each
segment's 1 um met2 track, 1.25 mA against 1.4 mA. The divider interleaves its twelve
25 kOhm units in one row and its 32 trim units in another, each with dummies, and the
speed-up MIM has no metal of another net over or under it.

In the top cell a channel of met3 tracks runs below the blocks. Each block pin drops
to its track on met4, and the ports leave the lower edge of the cell on met4. VIN and
VOUT leave next to the pass array's straps, so the load current does not run along
the channel. The LEF abstract ``build/layout/chevlo.lef`` gives the ports on met4 and
every other shape of li1 to met4 as an obstruction.

.. begin generated layout (doc/datasheet.py)

The drawn cells have the sizes below, read from the bounding box of their GDS by
``doc/datasheet.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area
   * - ``chevlo_bias``
     - 254.6 um
     - 87.7 um
     - 22320 um2
   * - ``chevlo_ea``
     - 54.9 um
     - 181.7 um
     - 9974 um2
   * - ``chevlo_comp``
     - 145.8 um
     - 243.4 um
     - 35495 um2
   * - ``chevlo_pass``
     - 67.4 um
     - 371.9 um
     - 25076 um2
   * - ``chevlo_div``
     - 144.5 um
     - 45.6 um
     - 6589 um2
   * - ``chevlo``
     - 386.4 um
     - 422.9 um
     - 163429 um2

The top cell's pins leave its lower edge on met4, in the order below. Each place is
the centre of the pin, from the cell's lower left corner, read from the same GDS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - x
     - Width
   * - VSS
     - met4
     - 22.2 um
     - 6.0 um
   * - VREF
     - met4
     - 58.3 um
     - 0.4 um
   * - READY
     - met4
     - 93.7 um
     - 0.4 um
   * - RANGE
     - met4
     - 129.0 um
     - 0.4 um
   * - TRIM4
     - met4
     - 164.4 um
     - 0.4 um
   * - TRIM3
     - met4
     - 199.7 um
     - 0.4 um
   * - TRIM2
     - met4
     - 235.1 um
     - 0.4 um
   * - TRIM1
     - met4
     - 270.4 um
     - 0.4 um
   * - TRIM0
     - met4
     - 305.7 um
     - 0.4 um
   * - VOUT
     - met4
     - 321.0 um
     - 6.0 um
   * - VIN
     - met4
     - 327.6 um
     - 6.0 um

.. end generated layout

The plots below are rendered from the same GDS, the top cell first.

.. image:: layout_chevlo.png
   :alt: chevlo top cell layout

.. image:: layout_chevlo_ea.png
   :alt: chevlo_ea layout

.. image:: layout_chevlo_comp.png
   :alt: chevlo_comp layout

.. image:: layout_chevlo_bias.png
   :alt: chevlo_bias layout

.. image:: layout_chevlo_pass.png
   :alt: chevlo_pass layout

.. image:: layout_chevlo_div.png
   :alt: chevlo_div layout

7. Model use
============

The Verilog-A model ``model/chevlo.va`` stands in for the transistor regulator in a
lane-level deck, where a load step of the transistor circuit takes about 18 s and
the model's takes under 0.1 s. Its module ``chevlo`` has the ports of the top cell,
in the same order (VIN, VSS, VREF, RANGE, TRIM4 to TRIM0, VOUT, READY). ``make model`` compiles it with
OpenVAF into ``build/model/chevlo.osdi``, which ngspice loads before it reads the
netlist.

.. code-block:: text

   .control
   pre_osdi build/model/chevlo.osdi
   .endc
   .include chevlo_fit.inc
   ndut vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit
   .nodeset v(vout)=1.2
   .option itl1=500

The nodeset guides the operating point, which can otherwise land in a false
state with the booster's pull-up half on, and some cards take more than the
default 100 Newton iterations to reach it. From the full supply ngspice
usually reaches it only by gmin stepping, because the gate line's high-gain
loop sends Newton's iterates from one rail to the other. A deck that must
reach it directly starts VIN and the load at zero, where the model sits at
rest, and ramps them up; the model settles within 8 us of a 1 us ramp. The parameter card ``chevlo_fit.inc``
belongs to one corner. The model bench
writes it, with its parameters as JSON beside it, into its run folder
(``signoff sim signoff/chevlo.toml model --corner CORNER``). The thermal voltage is
a parameter of the card, so the simulator's temperature does not change the
model. RANGE is a static pin. It selects the high-range or the low-range
parameter set, the booster's among them, and must not switch during a run,
because the model holds no sequencer and moves the booster to the bias of the
new range at once. TRIM4 to TRIM0 are static pins too, each read against half of
VIN, and set the divider's tap. READY follows VIN once VIN passes 1.2 V and has no
start-up delay. The model covers regulation from the operating point onward
and holds no start-up, mismatch or noise.

7.1 Equations
-------------

Each part of the model is an equation fitted to a block run of its own at the
corner of the card, as the table below lists. The block decks are in
``model/decks/`` and the fits in ``model/fit.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Part
     - Equation
     - Block run
   * - Pass array
     - ln I = P6(x) + (k0 + k1 x)(V_SD - 0.6 V) + ln tanh(V_SD / V_DSAT), with
       x = (V_SG - 0.9 V) / 0.4 V, P6 a sixth-order polynomial from 0.45 V to
       1.3 V of V_SG and its tangent outside, one set a range
     - ``chevlo_pass`` with the bias, V_SG stepped from 0.45 V to 1.3 V at each
       V_SD of 0.2 V to 1 V, both ranges
   * - Gate charge
     - C(V_SG) = c0 + c1 tanh((V_SG - vc) / w) to VIN, Cgd to VOUT, drain junction
     - the same, AC at 1 MHz at seven gate voltages
   * - Amplifier
     - I = Isrc tanh(gm (V_FB - V_REF - Vos) / Isrc) above zero and the same with
       Isnk below, ln gm, ln Isrc, ln Isnk quadratic in ln(I_pass / 1 mA), output
       conductance go0 + go1 I_pass, input and output capacitance
     - ``chevlo_ea`` with the bias and the pass array held at six loads a range,
       FB and the held gate line stepped, AC at 1 mA
   * - Booster
     - per half, a sense node (Cs + Cx) du/dt = -Cs dV_OUT/dt - (I_C(u) - I0)
       with I_C(u) = I_D(u + Vst tanh(A u / Vst)), the local stage's gain A up to
       its swing Vst, a diode node Cd dd/dt = I_C(u) - I_D(d), a mirror node
       Cy dy/dt = 2 I_D(d) - Idz tanh(y / 0.1 V) - I_O(y) / M, and the output
       I_O(y) onto the gate line, I_D and I_O in the EKV form, one set a range,
       each half's own idle output held near zero
     - ``chevlo_comp`` with the bias, VSNS moved by three droops and three rises
       in each range (S = 100 uA/ns read for 45 ns with EN high, 1 uA/ns read
       for 450 ns with EN low), the gate line held at 0.9 V for the droops and
       1.1 V below VIN for the rises, AC for the Miller and pin capacitance
   * - Hold-off
     - per half, a hold node Ch dh/dt driven by one unit of the firing half's
       output mirror against 0.4 uA of recovery, clamped by a diode, that
       swamps the other half's mirror node while it is past its threshold
     - ``chevlo_comp`` with VSNS turned from a droop to a rise and back
       (four high-range runs); the unit ratio and the recovery current read
       from the netlist, the high-range values used in both ranges
   * - Output sink
     - a drive node fed by one unit of the pull-up output, bounded, against
       five units of IBST, and a x60 mirror from VOUT to ground
     - ``chevlo_comp`` with VSNS moved by a rise that stops, VOUT's current
       recorded (two runs a range); the ratios read from the netlist
   * - Bound of the pull-up half
     - the pull-up output times (1 + tanh(ln(I_pass / I_bound) / 0.2)) / 2, with
       I_bound the array current at which the replica finger carries its sink
     - not fitted: the enabled array's width over the 20 um finger, times the
       11 units of IBST in the sink, IBST read in the ``chevlo_comp`` runs
   * - Divider
     - FB/VOUT = (6 Ru + (32 - code) r) / (12 Ru + 32 r) at the tap, with
       the tap tree's series resistance to FB, the string's capacitance at the
       tap, the speed-up Cdiv and the FB parasitic
     - ``chevlo_div``, DC at all 32 codes, AC from 1 kHz to 1 GHz at codes 0,
       16 and 31
   * - Supply current
     - Iq0 + kq I_pass a range, plus the booster's own current in that range
     - the supply current of the ``chevlo_ea`` runs, and of ``chevlo_comp`` on a
       supply of its own in each range

Each fit ends on its own convergence test inside its count of evaluations, and
the booster's responses are integrated by fixed steps, so a card depends on its
block runs alone and not on the machine that fitted it. The pull-up half has no
regulating stage, so its A is held at zero. A stepped source holds each value
for 100 us in one transient run a row, from the operating point of the row's
first value, and the fit reads the last point of each step. The sign-off's
ngspice mode would solve every point of a dc sweep from the start, and the
steps read the output currents of such a sweep to 0.9 nA at tt.

In the card the booster's parameters are named by range
and half (``hi_d_``, ``hi_u_``, ``lo_d_`` and ``lo_u_`` before cs, cx, ks, i0,
idz, cy, ko, vto, m, a, cd and vst), and the bound currents are ``hi_ibound`` and
``lo_ibound``, 264 uA and 33 uA at tt.

The rises of the booster runs hold the gate line where the replica finger
carries ten times its sink or more at every corner, so the pull-up half is
fitted unbounded. The runs show only the difference of the two halves' idle currents,
and the fit holds each half's own idle output near zero, because the bound shuts
the pull-up half at light load and would leave the pull-down half's idle current
on the gate line. The bound factor is static, and it stops the pull-up half at
once and completely. The circuit's bound shuts where its current puts it, but a
strong rise still passes it, and on a moving gate line it acts about 40 ns late.
The rises of the high-range booster run, repeated by hand at tt with the gate
line held at ten levels (extracted compensation, commit cc1f7fd), give the
pull-up output in the table below 45 ns into each run. The bound current of
264 uA puts the bound at V_SG = 0.797 V.

.. list-table::
   :header-rows: 1

   * - Gate line, V_SG
     - S = 50 uA/ns
     - S = 100 uA/ns
   * - 1.10 V
     - 269 uA
     - 537 uA
   * - 0.80 V
     - 256 uA
     - 508 uA
   * - 0.75 V
     - 0 uA
     - 295 uA
   * - 0.60 V
     - 0 uA
     - 259 uA

7.2 Agreement with the transistors
----------------------------------

The model bench runs the step bench's load step, 50 uA to 10 mA in 100 ns into
200 pF in the high range, on the transistors and on the model, and prints the
difference of the undershoots. The model is fitted anew at each corner, on the
blocks' own runs at that corner. The specification's row (at most 15 % at tt)
is judged at tt.

.. begin generated agreement (doc/datasheet.py)

The table below is generated by ``doc/datasheet.py`` from ``make model-agreement``,
the model bench at each corner, on the circuits and the model of commit 207ecd6,
2026-12-22, with bias, amplifier, compensation, pass array and divider extracted on
the transistor side. The release overshoot of the same step is printed beside the
undershoot with its error, and no row bounds it.

.. list-table::
   :header-rows: 1
   :widths: 9 14 11 11 8 11 11 8 13

   * - Corner
     - Input, temperature
     - Undershoot, model
     - Undershoot, transistors
     - Error
     - Release overshoot, model
     - Release overshoot, transistors
     - Error
     - Run, model / transistors
   * - tt
     - 1.8 V, 27 C
     - 118.0 mV
     - 125.5 mV
     - 6.0 %
     - 136.7 mV
     - 97.9 mV
     - 39.6 %
     - 0.24 s / 51.1 s
   * - ss_cold
     - 1.6 V, -40 C
     - 106.7 mV
     - 125.0 mV
     - 14.6 %
     - 122.8 mV
     - 79.4 mV
     - 54.7 %
     - 0.23 s / 86.1 s
   * - ss_hot
     - 1.6 V, 105 C
     - 146.7 mV
     - 147.5 mV
     - 0.5 %
     - 167.0 mV
     - 92.6 mV
     - 80.3 %
     - 0.12 s / 51.9 s
   * - ff_hot
     - 1.95 V, 105 C
     - 127.4 mV
     - 141.4 mV
     - 9.9 %
     - 194.4 mV
     - 116.5 mV
     - 66.8 %
     - 0.28 s / 59.4 s

.. end generated agreement

The run times are wall times of the model's step and of the transistor step alone,
with the bench's six ngspice workers sharing the machine and no other run. The error
is 6.0 % at tt, where the specification's row judges it, 0.6 % at ss_hot, 9.9 % at
ff_hot and 14.7 % at ss_cold, where the model undershoots less than the transistors
(106.7 mV against 125.0 mV). Every fit of the card converged at all four corners.
After the load release the model overshoots by 1.40 to 1.80 times the transistors'
figure (136.7 mV against 97.9 mV at tt, 167.0 mV against 92.6 mV at ss_hot), so its
release is not a prediction of the circuit's.
Runs by hand on an earlier card (the circuits of commit 97a68a5, before the output
sink) found the bound on the booster's pull-up half only part of that difference:
with the bound currents of its tt card set near zero the model overshot by 177.4 mV,
and with the booster's sense capacitors near zero in the model and its sense pin on
VSS in the transistor circuit the two overshot by 451.4 mV and 394.4 mV. These runs
were not repeated on the card of this table.

The low-range load step of the ``low_step`` bench (5 uA to 1 mA and back in 1 us
into 200 pF) was run by hand at tt and 1.8 V on the tt card of these runs and on
the transistors with the model bench's header and netlist. The table below
gives its figures beside those of the model without its bound and of the model
before its low-range booster (commit 59eed41), whose booster was off in the low
range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
     - Model, bound currents near zero
     - Model of commit 59eed41
   * - Undershoot
     - 118.8 mV
     - 105.0 mV
     - 105.0 mV
     - 217.4 mV
   * - Overshoot
     - 78.8 mV
     - 82.5 mV
     - 60.9 mV
     - 164.0 mV
   * - Back inside 1.164 V to 1.236 V
     - 3.20 us
     - 3.54 us
     - 1.01 us
     - 5.09 us

7.3 Records from the model
--------------------------

``make model-records`` fits the model at tt and 1.8 V at -40 C, 27 C and 105 C and
sweeps the load step, the supply rejection and the output against the trim code on
the model alone (``model/records.py``). Its results are in
``model/records/load_step.csv``, ``model/records/psr.csv`` and
``model/records/trim.csv``, failures included, and in the plots below, which come
from the model and not from transistor simulation except where they say so. The
run of 2026-12-20 on the model and the circuits of commit 339f267 had no failed
point.

.. image:: model_step_agreement.png
   :alt: model and transistor load step

The first dip, which sets the undershoot, agrees in depth and time. The model's
booster then lifts the output to 1.24 V against 1.21 V on the transistors, and at
the end of the ramp the transistor circuit dips a second time to 1.10 V while the
model dips to 1.13 V and recovers faster. The model holds none of the amplifier's
inner poles; whether they cause the difference was not isolated.

The same records run seven points of the load-step sweep again on the
transistors of the same run, with the amplifier and compensation extracted
(``model/records/spot_check.csv``). The table below gives them. The model is
within 13 % where the booster carries a step of 100 ns or less and off by up to
60 % on 1 mA steps with a 1 us edge, where the loop alone answers, so the sweep's
figures for edges of 1 us are not a design figure.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Step, edge
     - Model
     - Transistors
     - Model error
   * - -40 C
     - 1 mA, 1 us
     - 37.8 mV
     - 79.0 mV
     - -52.2 %
   * - -40 C
     - 10 mA, 10 ns
     - 203.0 mV
     - 208.0 mV
     - -2.4 %
   * - 27 C
     - 1 mA, 1 us
     - 43.1 mV
     - 87.6 mV
     - -50.7 %
   * - 27 C
     - 2.5 mA, 100 ns
     - 88.2 mV
     - 98.7 mV
     - -10.7 %
   * - 27 C
     - 10 mA, 10 ns
     - 232.7 mV
     - 243.7 mV
     - -4.5 %
   * - 105 C
     - 1 mA, 100 ns
     - 70.4 mV
     - 80.4 mV
     - -12.5 %
   * - 105 C
     - 1 mA, 1 us
     - 40.3 mV
     - 101.2 mV
     - -60.2 %

.. image:: model_load_step.png
   :alt: model load-step sweep

.. image:: model_psr.png
   :alt: model supply rejection

The output against the trim code, below, is the model at 50 uA and 10 mA in the
high range and 5 uA and 1 mA in the low range, at each temperature. Each code
lies within 8 uV of the fitted divider's ratio scaled from code 16, and the code
steps are 2.23 mV to 2.61 mV. At code 16 the output falls by 4.6 mV to 5.8 mV in
the high range and by 12 mV in the low range from -40 C to 105 C. The model puts
only 0.6 mV between 5 uA and 1 mA in the low range at 27 C, against 12.7 mV on the
transistors (section 8.4), so it is no figure for the trimmed error.

.. image:: model_trim.png
   :alt: model output against trim code

8. Output trim
==============

The output is trimmed by the static code TRIM[4:0]. Code 16 is the untrimmed
output, and each code moves VOUT by 2.1 mV to 2.7 mV, from 1.154 V to 1.156 V at
code 0 to 1.227 V to 1.232 V at code 31 at 10 mA over the corners. The divider places one of 32 taps of its
trim string on FB through a binary tree of switches, so the output rises with the
code by construction and no switch carries DC current. The switches leak less than
0.1 nA into FB at ff_hot (row ``fb_leak``).

8.1 Trim register
-----------------

The code comes from the register ``chevlo_trim``, supplied from VIN and hardened
by the kit's OpenROAD flow on the sky130hd cells. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - TRIM_CLK
     - input
     - shift clock, rising edge
   * - TRIM_DATA
     - input
     - serial code, most significant bit first
   * - TRIM_LATCH
     - input
     - low: a clock edge shifts TRIM_DATA in; high: a clock edge moves the
       shifted code to TRIM[4:0] and leaves the shift register as it is
   * - TRIM_RESET_N
     - input
     - asynchronous reset to code 16, active low
   * - READY
     - input
     - from the regulator; low resets the register to code 16, so the code
       is 16 from power-up until the bias has started
   * - TRIM[4:0]
     - output
     - to the regulator's TRIM4 to TRIM0

The register holds two 5-bit fields, both reset to code 16.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Field
     - Bits
     - Function
   * - shift
     - 4:0
     - serial input, shifted left on each clock edge with TRIM_LATCH low
   * - trim
     - 4:0
     - the code on TRIM[4:0], loaded from shift on a clock edge with
       TRIM_LATCH high

8.2 Interface timing
--------------------

The flow closes the register at the conditions below, with the slow Liberty at
ss, -40 C and 1.60 V and the fast one at ff, -40 C and 1.95 V, and a 5 % derate
on every delay. The slack, violations and area are those of the sign-off run of
section 4 (bench ``trim_flow``, clean clone of commit 4d6d793), the same as those of
the run of 8c0730c, whose flow took 230 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - TRIM_CLK period
     - 100 ns or more
     - 10 MHz at most
   * - Input delay of TRIM_DATA, TRIM_LATCH, TRIM_RESET_N, READY
     - 20 ns
     - from the TRIM_CLK edge of the host
   * - Output delay of TRIM[4:0]
     - 20 ns
     - into 50 fF
   * - Worst setup slack
     - 76.64 ns
     - slow corner
   * - Worst hold slack
     - 0.31 ns
     - fast corner
   * - Routed DRC violations
     - 0
     -
   * - Cell area
     - 596.8 um2
     - routed, with tap cells and buffers

TRIM_RESET_N and READY are asynchronous. TRIM_CLK must be idle while either is
released.

8.3 Trim procedure
------------------

The code is found once, at 27 C and a 1.8 V input, as the ``trim`` bench does.

1. Power up. READY rises once the bias has started, and TRIM is code 16.
2. Read VOUT at code 16 at the end loads of both ranges (5 uA and 1 mA in the
   low range, 50 uA and 10 mA in the high range) and take the centre of the
   highest and lowest reading, V_c.
3. The code is the nearest whole number to
   32 - ((1 + 16 q) V_c / 1.2 V - 1) / q, limited to 0 to 31, where
   q = 0.0020925 is one trim unit over the six 25 kOhm units below the trim
   string at 27 C.
4. Shift the five bits in, most significant first, with TRIM_LATCH low, one
   rising edge of TRIM_CLK each.
5. Raise TRIM_LATCH and give one more rising edge. TRIM[4:0] takes the code.

8.4 Trimmed accuracy
--------------------

The table below gives the ``trim`` bench at each corner from the sign-off run of
a clean clone of commit 4d6d793, every block extracted, before the booster's
regulated sense (13.26 mV at ff_hot in the run of section 4 as well). The code is found
at 27 C and 1.8 V at the corner's process and held at the corner's own temperature
and supply. The errors are the worst of the four end loads from 1.2 V, and the
spread is the highest less the lowest of them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Code
     - Error at code 16
     - Trimmed error
     - Trimmed spread
     - Code steps
   * - tt
     - 20
     - 19.85 mV
     - 10.22 mV
     - 18.62 mV
     - 2.26 mV to 2.56 mV
   * - ss_cold
     - 20
     - 19.46 mV
     - 8.51 mV
     - 15.32 mV
     - 2.30 mV to 2.61 mV
   * - ss_hot
     - 20
     - 19.46 mV
     - 12.14 mV
     - 20.17 mV
     - 2.24 mV to 2.54 mV
   * - ff_hot
     - 20
     - 20.28 mV
     - 13.26 mV
     - 22.71 mV
     - 2.22 mV to 2.51 mV

Over 10 mismatch samples at tt, each trimmed on its own, the codes were 18 to 24
and the trimmed error 8.22 mV to 15.78 mV. Every figure misses the 6 mV of row
``trimmed_error``. A code moves the four loads by one ratio, so the trim leaves
half their spread, and the spread is set by the low range's droop from 5 uA to
1 mA, 16.7 mV at tt, which the sense loop's 10 % excess at 1 mA costs (section 9).

The output against the code at each corner is the last curve of section 5.

9. Known limitations
====================

Twelve rows of the project's own are missed and stand on the pending list. The
table below gives the figure of each from the sign-off run of section 4 (commit
724151d, every block's merged extraction), and for the booster's own rows from the
run of its configuration on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Row
     - Limit
     - Best figure
     - Reason
   * - ``step_second_min``
     - at least 1.164 V at every corner, 1.6 V input
     - 1.0530 V at ff_hot (1.0530 V to 1.0735 V over the corners)
     - The regulated pull-down half's x5 output stops once the first droop
       recovers while the load still rises, and the output droops again.
   * - ``step_settle``
     - within 12 mV of the final value 1 us after each 100 ns edge ends
     - 34.6 mV at ss_hot (8.4 mV to 34.6 mV over the corners)
     - After a release the gate line lands where the bound stops the pull-up
       half, and the light-load amplifier corrects the landing. A sink held
       on by the amplifier's net output current set its threshold at 23 mV
       to 29 mV over mismatch and was not kept (failure note "Booster: output
       sink held by the amplifier").
   * - ``low_step``, ``low_step_settle``
     - at most 150 mV and 5 us at every corner, 1.6 V input
     - 162.1 mV at ss_hot and 7.67 us at ff_hot
     - The pull-down half's dead zone, raised to 12 uA for the high-range
       release, slows its low-range answer, and the pull-up half's low-range
       dead zone keeps the sense loop's sign over mismatch.
   * - ``line_low``, ``line_high``
     - 1.164 V to 1.236 V at every corner
     - 1.1112 V and 1.2385 V at ss_hot, in the low range at 1 mA
     - The gate line must follow VIN, and the Miller capacitor asks
       C_c dVIN/dt for it, which the amplifier gives only from an error at
       FB (failure notes "Line step: the input's slope fed forward" and
       "Line step: the output in the low range").
   * - ``line_light_high``
     - 1.164 V to 1.236 V at every corner
     - 1.3956 V at ss_hot (1.3638 V to 1.3956 V over the corners), high
       range at 50 uA
     - The widest pass array and the lightest load leave the gate line
       furthest behind VIN while the input rises.
   * - ``trimmed_error``, ``trimmed_error_mc``
     - at most 6 mV at every corner and in each of 10 trimmed samples
     - 13.26 mV at ff_hot (8.51 mV at ss_cold); 11.31 mV in one sample, 9
       of 10 samples over
     - The trim leaves half the spread of the four end loads, and the low
       range's droop from 5 uA to 1 mA, the cost of the sense loop's excess,
       sets that spread (failure note "Trimmed output held back by the
       sense-loop droop").
   * - ``lag_down``, ``lag_up``, ``sense_ring_down``
     - 10 ns, 14 ns and 10 % at every corner (``signoff/chevlo_comp.toml``)
     - 10.67 ns at ss_hot, 84.08 ns at ss_cold, 10.01 % at tt
     - The drawn pull-down sense adds its wiring to the regulated node. The
       pull-up half keeps its diode sense, because its regulated sense
       cycled against the pull-down half or cost the release overshoot
       (failure note "Booster: regulated sense node of the pull-up half").

After a 100 ns load step from 50 uA to 10 mA the booster's two halves can settle
into a cycle that holds the output at 1.55 V to 1.70 V while the load stays at
10 mA. The pull-down half fires on the output's slope alone, and the output's own
fall from above its band is steep enough to fire it again. The dc bench at tt
showed it in no sample of 30 at the sign-off's draw and in 1 of 60 at two other
draws (failure note "Booster halves cycling after the dc bench's 10 mA step"), so
vout_high_mc is met at the sign-off's draw while the cycle stays an open fault of
the booster (pending item ``booster_cycle``).

The model departs from the transistors after a fast load release. On the 100 ns
release of the step bench it overshoots by 1.40 and 1.55 times the transistors'
figure at tt and ss_cold and by 1.80 and 1.67 times at ss_hot and ff_hot
(section 7.2), and its bound on the booster's pull-up half is only part of the
difference.

The trimmed output misses its 6 mV at every corner and over mismatch
(section 8.4). A code moves every load by the same ratio, and the low range's
droop from 5 uA to 1 mA, which sets the sense loop's sign at 1 mA, leaves more
than 15 mV between the four end loads (failure note "Trimmed output held back by
the sense-loop droop"). The settled output of section 4 is the untrimmed figure
at code 16.

The undershoot rows hold for a 100 ns load edge. A 50 uA to 10 mA step with an
edge of 30 ns, 1 us or 3 us undershoots by more than 150 mV at every sign-off
corner, and one of 300 ns does so at tt and ff_hot.

RANGE must follow t_RANGE. A load outside 50 uA to 1 mA within 20 us of a RANGE
edge is outside the conditions of section 3 and is not characterised.

The rows of the whole circuit simulate every block extracted, but not the top cell's
own wiring between the blocks (78 fF on the gate line, 53 fF on FB and 96 fF on VOUT).
The row ``undershoot_top`` runs the load step on the whole regulator extracted as one
cell.

With a 100 us input ramp at ss_hot the output settles 16.0 us after the ramp ends,
inside the 100 us of the start-up row but later than with a fast ramp (11.8 us). The
likely reason, not run apart, is that the bias's kick capacitor helps only a fast ramp
and loads the start node that the weak chain charges on a slow one.

Magic's extraction adds met4-over-met3 capacitance inside each MIM's footprint, where
the geometry holds none (the pending list's 'tool:' row). The extracted figures, which
carry it, are the sign-off's.

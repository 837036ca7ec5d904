Design review
=============

The plan was reviewed before any design work from three sides: ordinary operation, limits and mode changes, and budgets.
Each finding was shown with a failing case, mostly by ngspice runs of the first-cut op-amp, and the plan was changed as the fix column says without moving any limit.
The last column tells you which test or run holds each fix now, or which issue will add it.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - M9 was 0.42/22 um, past the end of the longest ``nfet_01v8`` bin at L = 20.2 um, so every bench stopped with "could not find a valid modelname". The nearest length, 0.42/20, stops every ss run because Pclm is not positive.
     - High
     - M9 is two 0.42/10 devices in series (423, 591 and 277 kOhm at tt, ss 85 C and ff -40 C). The sizer accepts a device only after an operating point of the written netlist has run at all five corners.
     - Issue 2 adds a design-file test that refuses a finger longer than 20.2 um. Issue 4 adds the sizer cases for L over 20.2 um and for 0.42/20, which must stop and name the step, and the ``op`` bench at ``ss_hot``.
   * - 2
     - Tables were taken with 2 um fingers, but the pair is drawn with 10 um fingers in another bin. The predicted gds was 1.7 to 1.8 times that of ngspice and VSG was 45 mV low. M9 also lay off the table in W, L and VDS.
     - High
     - Tables are taken at finger widths of 0.42, 1, 2, 4 and 10 um, at L up to 16 um with 10 um added, and from VDS = 0 V. Every lookup uses the drawn finger width, and a lookup outside the grid fails. Devices that carry no current are held to gds alone.
     - Issue 3 added a test that the pfet's gds/ID at W = 2 and W = 10 um, L = 4 um and equal current density differ in the tables, and lookups just outside each axis, which must fail (``tests/test_gmid.py``). The 10% agreement test for every device follows once issue 4 writes a sized netlist.
   * - 3
     - M3 and M4 were single fingers. An A B A B row puts their centroids one finger pitch (over 16 um) apart, so the intended layout failed the centroid check.
     - High
     - Each device has two equal 1/16 fingers placed A B B A, and the check holds both the pair and the mirror to equal centroids.
     - Issue 2 adds the centroid check of ``kimta/layout/inspect.py`` on the built ``opamp_load`` and ``opamp_pair`` GDS, with an A B A B row kept as a case that must fail.
   * - 4
     - Each dummy shares diffusion with the outer source of the pair. With source, drain and bulk on one net, the dummies tied the tail to ``vdd``.
     - High
     - Both diffusion terminals of a dummy are on the net of the diffusion it shares (the tail). Its gate is at ``vdd`` and its bulk is the well.
     - Issue 2 adds a placer test that each dummy's diffusion terminals equal the net of the shared diffusion, and the signoff ``lvs`` run on cell ``opamp_pair``.
   * - 5
     - A Cc cut at step 2 let steps 3 and 9 rebuild the design around the smaller Cc (about 64 degrees of phase margin) or stop for want of a table point, and a crash is not a catch. A quarter of M5's ratio came to half of M8's single finger.
     - High
     - Both faults patch the finished sizing after step 9. Cc alone goes to a quarter of its area and M5 alone goes from 8 fingers to 2. M8 has four fingers. The review runs gave 13 degrees at tt for the Cc fault and 80 to 100 kHz for the tail fault.
     - Issue 4 adds both ``[[fault]]`` entries and a test that each patched ``sizing.json`` differs from the clean one in that device alone.
   * - 6
     - With Rz set at tt, Rz falls about 30% at ff -40 C while 1/gm6 falls 13%. The zero moves above p2 and the phase margin drops to about 59 degrees before layout wiring.
     - Medium
     - Step 9 sets Rz from the ff -40 C tables, which gave 66 degrees at that corner.
     - Issue 4 adds the ``loop`` bench at ``ff_cold`` on the extracted netlist, and ff -40 C with capacitors high as a crossings case.
   * - 7
     - The whole comparator offset budget went to the input pair. Minimum-size cross-coupled pairs add about 6 and 12 mV of threshold sigma, about 14 mV in all against 5 mV.
     - Medium, stretch row
     - The sizer splits the budget (about 4 mV for the pair and 3 mV for the latch) and sizes the cross pairs from their measured threshold gains.
     - Step 2 of ``make comparator`` puts 10 mV on the gate of M1, M3 and M5 in turn (gains 1.000, 0.096 and 0.010), and ``cmp_offset`` runs over 40 samples in signoff (4.51 mV at commit e373401). ``tests/test_comparator.py`` holds the prediction to the 40-sample band.
   * - 8
     - With each input held by 1 pF, kickback was 1.3 to 1.6 mV at the three corners and 1.9 mV with the larger pair of finding 7. The output latch's load also moved the threshold by about 5 mV.
     - Medium, stretch row
     - A kickback step follows the offset step and adds neutralising devices or isolates the pair's drains. It is accepted only when ``cmp_kick`` is under 1 mV at every corner. ``cmp_decide`` takes its overdrive from the threshold it measures first, which case 1 of the second review revises.
     - Step 5 of ``make comparator`` and ``cmp_kick`` at three corners in signoff, on the schematic until issue 10 extracts the layout. The threshold shift from the latch's load does not arise with the buffers (row 31). The kick row is still missed (row 41).

Second review
-------------

These cases were found by reading the plan for issue 6, and none of them has been simulated.
Each case that is not yet closed is held by a row on ``signoff/pending``.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - 1
     - The plan says the output latch's load shifts the comparator threshold by several millivolts. In a symmetric circuit only the stored SR state can do that, and the opposite state gives the opposite shift (for example +3 mV after one decision and -3 mV after the other). The bisection finds one threshold through one history, the offset row keeps only sigma and drops a constant shift, and ``cmp_decide`` adds its 1 mV overdrive to the threshold it measured. Every row can then pass while the quantiser has 6 mV of hysteresis.
     - Medium, stretch row
     - In the comparator design, identical buffers isolate the regeneration nodes from the SR latch. The threshold is measured after a stored 0 and after a stored 1, and ``cmp_decide`` applies its 1 mV overdrive against the worse of the two.
     - Built. ``cmp_offset`` prints ``hyst_mv`` (one 4.9 uV search step at three corners at commit e373401), and ``cmp_decide`` applies its overdrive past the worse threshold, checked by behavioural cases of both signs in ``tests/test_comparator_benches.py``.
   * - 2
     - The plan did not say which side of Cc the nulling NMOS M9 (gate at ``vdd``) is on. On the output side, with the output at 1.2 V it has 0.6 V of VGS and 1.2 V of body bias, so it turns off and disconnects Cc. The stages are then left with about 80 fF and 5 pF, the crossover moves above 1 MHz and almost no phase margin remains against 55 degrees. On the first-stage side M9 stays near 0.65 V.
     - High
     - M9 joins the first-stage output to Cc, and Cc joins ``out``. The op-amp design file now states this rule. Cc's bottom plate, which carries the larger parasitic, goes to ``out``.
     - Fixed. The ``loop_high`` bench of ``make crossings`` holds ``out`` at 1.2 V with the inputs at 0.5 V, and the phase margin stays within 1 degree of the 0.5 V case at five corners (63.5 degrees at ``ff_cold``).
   * - 3
     - Plain Miller compensation limits the rejection of ``vss``. A ripple v on ``vss`` moves the source of M6, so its gate must follow. Cc couples that gate to the steady output, and the first stage must supply s Cc v. The follower error is then v s Cc/gm1, so the rejection is GBW/f. At 298 kHz and 1 kHz that is 298 (49.5 dB) against the 70 dB stretch row, which would need a GBW of 3.2 MHz while p2 sits at 670 kHz and the supply current is limited to 2 uA.
     - Medium, stretch row
     - Add GBW/f to the budget. Before layout, evaluate returning Cc through a cascode whose gate does not follow ``vss`` (for example a cascoded first-stage node or a current buffer), or record the analysis and three attempts that show the row is out of reach. Note that the row is a stretch row and gates nothing.
     - Still open. The ``psrr`` bench gives 47.0 dB at ``ss_hot`` after extraction and 49.1 dB at ``tt``, as GBW/f predicts. No cascode return was tried. Held by ``unmet:psrr_vss``.

Findings during characterisation and sizing
-------------------------------------------

These cases came up while the tables and the sizer were built, each shown by a run of the sizer against ngspice.

.. list-table:: Characterisation and sizing
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The plan's grid stops at VDS = 1.2 V and VSB = 0.6 V, but M7 sits at VSD = 1.3 V in the follower and the nulling devices' source is the first-stage output (0.55 to 0.69 V). The sizer stopped at step 9 with "vds = 1.3 V is outside 0 to 1.2 V".
     - High
     - VDS runs to 1.8 V and VSB to 0.9 V.
     - ``tests/test_opamp.py``, prediction against ngspice ``.op`` at three corners.
   * - 10
     - M5 sits at VSD = 0.21 to 0.41 V, where its gds halves between the grid points 0.3 and 0.6 V. A linear interpolation predicted gds 23% high at ``ss_hot`` and 13% high at ``ff_cold``, against the 10% acceptance.
     - High
     - Grid points at 0.2 and 0.4 V, and a monotone cubic on the logarithm of ID, gm, gds, gmb and cgg along VDS. The worst error is now 0.3%.
     - ``tests/test_opamp.py``
   * - 11
     - gm/ID of the 10/4 um pfet is flat within 0.1 /V from about 5 to 60 nA per square, so a gm/ID target there has several answers or none (17.4 /V found only a branch at 79 nA per square).
     - Medium
     - The pair's gm/ID choice is made as a current density (10 nA per square), and ``by_gmid`` stays for targets off the plateau with a named branch.
     - ``tests/test_gmid.py``, hump case.
   * - 12
     - Rz at ``ss_hot`` is about twice its ``ff_cold`` value, so with Rz set at ``ff_cold`` the zero falls to 290 kHz, below gm1/(2 pi Cc) = 257 kHz times 1.2. The AC unity-gain frequency at ``ss_hot`` was 28% above gm1/(2 pi Cc).
     - Medium
     - The predicted unity-gain frequency comes from a pole-zero model that holds the zero, and is within 6% of the AC run. The phase margin and any slow settling of the doublet at ``ss_hot`` are left to the ``loop`` bench.
     - ``tests/test_opamp.py``; ``loop`` bench not built yet (``unbuilt:opamp_benches``).
   * - 13
     - The dummies' gates sit at ``vdd`` over a tail near 1.5 V and at ``vss`` over n1, so their VGS (-0.32 V and -0.61 V) lies below the table. Their gds cannot be predicted, although the plan holds them to gds alone.
     - Low
     - Their gds at VDS = 0 is 1e-23 to 1e-27 S, where a 10% comparison means nothing. Each dummy is held instead to an off bound in the corner check's ``.op`` (the magnitude of ID at most 1 fA and gds at most 1 fS at all five corners), and the plan's sentence is read that way.
     - ``tests/test_opamp.py``, the off bound and cases just past it.

Review of the changed plan
--------------------------

The changes above were reviewed from the requirements and the changed plan alone, with the reviewer's own ngspice runs of the sized follower.

.. list-table:: Changed plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The wider grid makes one table 84 MB of text, and xz at preset 6 takes about 100 s of it. Ten tables cost about 28 CPU minutes, so CI on 2 cores may approach 60 minutes.
     - High
     - The ten runs go in parallel, and preset 0 was measured (6 s, 16 MB against 99 s, 10 MB). Preset 6 stays, because committing the tables a third time at 160 MB costs more than 7 minutes of CI on 2 cores. CI's stage times are recorded with each run.
     - Still open for 2-core machines; CI on this machine's 8 cores.
   * - 15
     - The sizer's phase margin is 10 to 12 degrees above the ``loop`` bench (88 against 79 at ``tt``, 78 against 67 at ``ff_cold``). The tail node's capacitance, which the pole-zero model leaves out, turns the mirror doublet towards a full pole.
     - Medium
     - The prediction is a first check only, and the ``loop`` bench on the extracted netlist holds the row. The tail node is not yet in the model.
     - Still open; ``loop`` bench at three corners in signoff.
   * - 16
     - The noise prediction held only a strong-inversion thermal floor (162 nV/rtHz, against 204 nV/rtHz of weak-inversion shot noise). Flicker noise, about 235 nV/rtHz of the 320 at ``tt``, is not predicted, so a load of 0.42/8 um fingers (533 nV/rtHz) would pass the sizer.
     - Medium
     - The sizer runs the pair and the load alone in ngspice at their predicted points and adds their gate-referred noise at 1 kHz, flicker included. It predicts 320 nV/rtHz at ``tt`` and stops at step 7 for the 0.42/8 um load.
     - ``tests/test_opamp.py``, against the ``noise`` bench, and the short load as a case that must stop.

Review of the block layout
--------------------------

The layout of the whole op-amp was reviewed from the requirements and the changed plan alone, with the reviewer's own simulations of the sized schematic and rule arithmetic on the described geometry.

.. list-table:: Block layout
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Extraction kept capacitance only (``parasitics = "c"``), while deliverable 5 is a re-simulation with the extracted R and C. The longest gate bus, the poly of one M7 cell, is about 10 kOhm.
     - Medium
     - The block is extracted with ``parasitics = "rc"`` (3,054 resistors). Every row still holds, with 309 kHz and 64.6 degrees at the worst corners.
     - signoff ``pex`` and ``spec`` on ``opamp``.
   * - 18
     - The guard-ring check asked only for one closed tap ring around every gate. A block ring with a floating n-well, an n-tap ring on ``vss`` or a p-tap ring would all pass it, and none of them is the n-well guard ring on ``vdd``.
     - Medium
     - The check also requires the ring's tap type (n-tap over n-well, or p-tap outside it) and its labelled net: n-tap on ``vdd`` for the block and the pfet rows, p-tap on ``vss`` for the nfet rows.
     - ``tests/test_layout.py``, with the three rings above as cases that must fail.
   * - 19
     - A fixed finger order for the M8/M5 mirror has no place for the tail fault's 2 fingers of M5, so the fault's layout build would stop before the bandwidth row, and a crash is no catch.
     - Low
     - The order of the mirror, of M7 and of M6 is generated from the finger counts (A B A A B A for the tail fault).
     - The ``tail_quarter`` fault run in signoff.

Review of the second plan
-------------------------

The signed-off op-amp and the comparator plan were reviewed from five sides: the circuit, the layout, the tests, the tables and a comparator feasibility study.
Each case was shown by runs on the built op-amp or on a first-cut comparator. The number in brackets is the finding's number in that review.

.. list-table:: Second plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - (9) The ``cmrr`` bench ran the nominal netlist only (100 dB). Over 40 mismatch samples at ``tt`` it gave 81.7 to 133 dB.
     - Medium, stretch row
     - The row ``cmrr_mismatch`` holds every one of 40 samples to 80 dB. The bench needed no change, because signoff runs it under mismatch for that row.
     - signoff's ``spec`` on ``cmrr_mismatch``. The extracted first revision gave 79.34 dB at sample 34 at commit 48144d1, and the extracted second revision 80.52 dB at sample 7 at commit cfaa7a7.
   * - 21
     - (10) With M9's gate at ``vdd``, Rz is 589 kOhm at ss 85 C against 309 kOhm at ff -40 C. The zero falls near 266 kHz and a 10 mV step settles to 0.1% in 5.76 us at ss 85 C against 3.70 us at ``tt``.
     - Medium
     - M9's gate sits on a replica (M10 to M12), so that Rz gm6 holds within 3.5% over five corners, and the ``settle`` bench has the project's row ``settling`` (at most 5.50 us at each corner).
     - signoff's ``spec`` on ``settling``: 3.48, 4.67 and 2.03 us after extraction at commit cfaa7a7, against 3.63, 5.78 and 2.01 us with the gate at ``vdd``; ``tests/test_benches.py`` checks the bench on a first-order follower.
   * - 22
     - (11) The op-amp slews at 0.15 to 0.21 V/us and leaves 11 to 31% of a 1 pF into 1 pF transfer at half a 256 kHz period.
     - Medium
     - The modulator's op-amp is sized from its own design file for about 1.3 MHz of GBW.
     - Not built yet. The modulator comes after the preamplifier and is held by ``unbuilt:modulator``.
   * - 23
     - (12) Extracted wire capacitance is 51.6 fF on ``n1`` and 75.9 fF on ``out1``, the tail couples 10.07 fF to ``out1`` and 0.86 fF to ``n1``, and ``out1`` runs beside ``out`` for 112 um.
     - Medium
     - The router routes differential halves as mirror images with a chosen trunk order, and an own check holds each pair's wire capacitances within 10%.
     - Not built yet. Issue 10 builds the router change and the check.
   * - 24
     - (13) The layout check judged the tap type from the well alone and only a block's outer ring. A p+ ring in n-well and a cut or n-tap M6 ring passed, and the M8/M5 mirror's centroid was never checked.
     - Medium
     - Implant and well, every member ring, and ``pattern = "auto"`` groups, each with its case.
     - Not built yet. Issue 9 builds it, with the three edits as cases that must fail.
   * - 25
     - (14) Doubling the second-stage gain term, halving the offset sigma, flipping the Verilog-A zero or halving the centroid distance left every test passing.
     - Medium
     - Each predicted figure is compared with a second simulation or a hand figure.
     - Issue 9 for the op-amp. For the comparator, ``tests/test_comparator.py`` holds the offset prediction to a hand figure and to 40 mismatch samples, and the threshold-gain method to a gain of 1 on the pair.
   * - 26
     - (15) gds was up to 16.2% low below VDS = 0.3 V, and linear VSB interpolation read ID 45% high in weak inversion.
     - Medium
     - VDS points at 0.075, 0.15 and 0.25 V, and VSB interpolation that holds in weak inversion or refuses.
     - Not built yet. Issue 9.
   * - 27
     - (16) The fitted n belongs to deep subthreshold (1e-19 to 1e-13 A). At 10 nA per square n is 1.51 and 1.97 against the fitted 1.31 and 1.24.
     - Low
     - n at 10 nA per square beside the fit in ``fits.csv``.
     - Not built yet. Issue 9.
   * - 28
     - (17) A plain StrongARM gave 2.6 to 2.9 mV of kickback on 1 pF. Cross-coupled neutralisers of 1 um gave 0.54 to 0.79 mV, and 2 um gave -1.7 mV.
     - Medium, stretch row
     - Step 5 of the comparator sizer sets a count of small neutraliser units from kickback runs.
     - ``make comparator`` step 5, and ``cmp_kick`` at three corners in signoff. The row is still missed at large overdrive (row 34).
   * - 29
     - (18) An ideal clock source takes back its charge on the falling edge, so the clock's net energy was 1.8 fJ per cycle against about 24 fJ from a CMOS driver.
     - Medium, stretch row
     - ``energy_fj`` adds ``vdd`` times the charge that the clock delivers while it is high.
     - ``tests/test_comparator_benches.py``, against C vdd squared on a known capacitor and a known ``vdd`` draw.
   * - 30
     - (19) With the trapezoidal method at default tolerance every decision of the first cut came out inverted.
     - High
     - Every comparator run uses ``method=gear`` from ``[spice]`` of ``signoff/comparator.toml``, and ``wrong_decisions`` counts wrong outputs.
     - ``cmp_decide`` in signoff at three corners, and the convergence tests of ``tests/test_comparator.py``.
   * - 31
     - (20) A NOR latch behind nodes that reset low is cleared on every reset, and an unbuffered latch load can move the threshold with the stored decision.
     - Medium, stretch row
     - Identical buffers and a NAND latch. The row ``hysteresis`` holds the difference of the two thresholds to 0.5 mV.
     - ``cmp_offset`` in signoff, and behavioural cases of 0.6 mV and of both signs in ``tests/test_comparator_benches.py``.

The changed plan, reviewed once
-------------------------------

One reviewer read only the requirements, the changed plan and the two limits files, and showed each fault with its own ngspice runs of the first-cut comparator.

.. list-table:: Changed comparator plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - (21) With gear at default tolerance a +1 mV decision came out inverted or froze at 0.70 V, and the NAND latch's DC point sat at its metastable point.
     - High
     - ``reltol=1e-4``, a discarded large-input decision before every trial, the first decision left out of energy and timing, and an unresolved output counted wrong.
     - ``tests/test_comparator.py``: decisions at 0.25 mV each side on the sized netlist; ``tests/test_comparator_benches.py``: unresolved trials count as wrong.
   * - 33
     - (22) With neutralisers the kick was 0.68 mV at 1 mV but 8.2 mV at 200 mV, and 17.8 mV with ``inn`` held stiff.
     - High for the modulator, stretch row
     - ``kick_mv`` is the worst over 1 to 200 mV each way, and ``cmp_kick`` prints ``kick_cm_mv`` and ``kick_stiff_mv``.
     - ``cmp_kick`` in signoff at three corners; ``tests/test_comparator_benches.py`` checks the worst pick over overdrives and inputs.
   * - 34
     - (23) The schematic first cut reached 200 to 215 fJ at ss 85 C, and 5 fF on each internal node raised it to 264 fJ.
     - Medium, stretch row
     - Step 6 measures the cost of a wiring allowance on each internal node at ``ss_hot`` and holds the sum to 90% of the row, trying smaller tails.
     - ``make comparator`` step 6. With 2 fF on each node the estimate is over 90% of the row (``doc/comparator.md``), which issue 10 checks on the extraction.
   * - 35
     - (24) One 0.42 um neutraliser finger moves the kick by about 1 mV, and 2 fF of input-to-drain wiring moved it from +0.68 to -0.86 mV.
     - Medium
     - Units of 0.42/0.15 um (about 0.12 mV each at 1 mV), stored wiring terms in ``designs/comparator.toml``, and one documented iteration after extraction.
     - Units and the stored terms: ``make comparator`` step 5. The extraction and the iteration: issue 10.
   * - 36
     - (25) A cascode or current buffer could break the op-amp at the crossings or spend the 1.7 dB margin of ``cmrr_mismatch``.
     - Low
     - Every row at the three corners and the crossings, and no row lost that the first revision met.
     - ``make attempts``: each attempt and the first revision on their schematics at seven corners, with 40 mismatch samples at ``tt`` (``doc/sizing.md``, "Rejection of vss").

Findings while sizing the comparator
------------------------------------

.. list-table:: Comparator sizing
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - With gear at ``reltol=1e-4`` and ngspice's default ``chgtol`` of 1e-14 C, the threshold of a sized netlist read -0.886 mV against -0.564 mV at ``reltol=1e-6``, and two decisions at 0.5 mV came out wrong in ``cmp_decide``.
     - High
     - ``chgtol=1e-16`` joins ``[spice]``. The threshold then agrees with ``reltol=1e-6`` within the 4.9 uV search step, at the same run time.
     - ``tests/test_comparator.py``: the threshold moves less than 10 uV when ``reltol`` is cut tenfold.
   * - 38
     - The first netlist gave every finger of an A B B A cross-pair row a share of shared strips, so M3's outer sources on ``d1`` carried twice M4's diffusion on ``d2``, and the nominal threshold sat 0.56 mV off.
     - Medium
     - Outside the pair's row every device is drawn in twos that share their drain, each two an island of its own, so both halves carry the same diffusion whatever the finger order. Issue 10 draws them so.
     - ``tests/test_comparator.py``: equal diffusion on each pair of nets, and ``d1``'s area by hand.
   * - 39
     - 2 fF of wiring on ``d1`` alone moves the threshold by more than 40 mV, outside the bisection's range. The review below measured about 20 mV per fF on ``d1`` and 5.7 mV per fF on ``x1``.
     - Medium
     - The energy allowance goes on both halves at once. The layout must hold ``d1``/``d2`` and ``x1``/``x2`` wiring equal, far tighter than 10% of a few fF.
     - Step 6 of ``make comparator``. The layout's match is issue 10's.
   * - 40
     - Every row of the comparator's specification is a stretch row, and signoff's ``spec`` check then ends in "no binding row is measured by a bench", so a bench that printed nothing would go unseen.
     - Medium
     - A ``tool:`` row on ``signoff/pending``, and an own check (``kimta measured``) in CI that every row of the limits file has a number in signoff's report.
     - ``tests/test_measured.py``; the CI stage "every comparator row measured".
   * - 41
     - With a PMOS pair at 0.5 V the pair goes from weak inversion in reset to strong inversion at the end of a decision, so the kick grows as about 0.03 times the overdrive. Meeting 1 mV at 200 mV needs under about 5 fF of switched gate capacitance against about 36 fF in a pair sized for 4 mV.
     - Medium, stretch row
     - None within the planned StrongARM. Three attempts are recorded in ``doc/comparator.md``, and the row stays unmet with its best figure.
     - ``cmp_kick`` in signoff; held by ``unmet:kickback``.
   * - 42
     - With ``inn`` held stiff, the common-mode kick on ``inp`` arrives before the latch settles, and a decision at 1 mV of one polarity came out wrong at every corner in the study.
     - High for the modulator
     - None in the comparator, whose rows hold both inputs on 1 pF. The modulator must not drive one input stiff, or must judge the decision after its own kick.
     - ``kick_stiff_mv`` of ``cmp_kick``. The modulator's benches are not built yet (``unbuilt:modulator``).

Review of the comparator design
-------------------------------

One reviewer read only the requirements, the plan, ``doc/comparator.md``, the design file, the sized netlist and the benches of commit e373401, and showed each fault with its own ngspice runs (about 180, at the sign-off options). The design was then changed as each entry says. The reviewer reproduced the document's figures at three corners, and found the metastable and reset behaviour, the NAND latch's inputs and the decision time at ss -40 C and at ff 85 C with 1.62 V sound.

.. list-table:: Comparator design
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - Leakage of the buffers' PMOS (0.84/0.15 um) and of the latch devices sets the energy when the die is hot: 333.9 fJ at ff 85 C, 237.8 fJ at ff 85 C and 1.62 V, 200.9 fJ at ``tt`` 85 C, against 172.4 fJ at ``ss_hot``. About 140 fJ of it is 40 nA of leakage over the half periods.
     - Medium, stretch row
     - The buffers' PMOS and every latch device are 0.35 um long (181.4 fJ at ff 85 C in the review). Step 7 prints the energy at ff 85 C.
     - ``make comparator`` step 7 (190.6 fJ at ff 85 C at commit 93e794c). The whole crossings study is issue 10's.
   * - 44
     - The wiring allowance left out ``clk``, ``b1``, ``b2``, ``outp`` and ``outn``. With 2 fF on those too the estimate at ``ss_hot`` was 216.4 fJ against 198.1 fJ, and 0.6 fF on ``clk`` used up the margin.
     - Medium, stretch row
     - Step 6 puts the allowance on those nets too, and ``[wiring]`` holds terms for them.
     - ``make comparator`` step 6 (228.6 fJ with the allowance at commit 93e794c, a printed miss of the step's budget); ``tests/test_comparator.py`` holds the cost on the pair drains to 2 C vdd squared.
   * - 45
     - The threshold moves about 20 mV per fF on ``d1``, and in the row A A B B B B A A the ``d1`` strips lie 9.42 um apart against 3.14 um for ``d2``, so plain straps give about 0.53 fF of imbalance and 6 to 10 mV of systematic offset, which the sigma row does not see.
     - High for the layout, stretch row
     - ``d1``/``d2`` and ``x1``/``x2`` wired with equal length, layer and neighbours, within about 0.05 fF.
     - Not built yet. Issue 10 draws the layout and adds the pair check on the extraction. The nominal ``vos_mv`` at three corners is printed by signoff's ``cmp_offset``.
   * - 46
     - With ``inp`` held by 1 pF and ``inn`` stiff, the threshold moves to -4.9 mV at ``tt``, and decisions at -0.5 to -2 mV came out wrong in the kick setup. No bench sees it.
     - Medium for the modulator
     - None in the comparator, whose rows hold both inputs alike. The figure is in ``doc/comparator.md`` for the modulator.
     - Not built yet. The modulator's benches (``unbuilt:modulator``).
   * - 47
     - ``cmp_decide`` kept the last measure's value when an output never reached 90%, so a polarity that never decided was dropped and the run printed 6.08 ns.
     - Medium
     - A delay that is not positive or longer than the half period stops the run without a figure (``quit 1``).
     - ``tests/test_comparator_benches.py``: a model whose ``outp`` stops at 79% of the supply fails.
   * - 48
     - ``cmp_kick`` stops at 200 mV, where the modulator's integrator sits 0.3 to 0.4 V from the threshold (12.1 mV at 400 mV).
     - Low, stretch row
     - None in the bench, whose overdrives are the plan's. The figures are in ``doc/comparator.md`` for the modulator.
     - Not built yet. The modulator's residue benches.
   * - 49
     - The convergence case ran the nominal netlist, whose threshold sits at the search's first midpoint and cannot move. On mismatch sample 1 the threshold moved 19.5 uV from ``reltol=1e-4`` to 1e-5.
     - Low
     - The case runs mismatch sample 1, and ``[spice]`` uses ``reltol=1e-5`` (2.5 uV to 1e-6).
     - ``tests/test_comparator.py``, convergence on a mismatch sample.
   * - 50
     - A threshold outside the search range echoed an error line and still printed ``vos_mv = -39.998`` with exit status 0.
     - Low
     - The search quits with status 1 and prints no figure.
     - ``tests/test_comparator_benches.py``: thresholds outside the range fail.
   * - 51
     - The energy moves with the input common mode: 197.7 fJ at 0.3 V and 237.1 fJ at 0.9 V at ss 85 C.
     - Low, stretch row
     - None in the comparator, whose row is at 0.5 V. The modulator must state its comparator common mode.
     - Not built yet. The modulator.
   * - 52
     - The offset prediction left out the reset devices (MR1's gain 0.017 with the nfet factor of 4.1) and read 3.88 mV against 4.37 mV over 110 samples.
     - Low
     - The prediction takes a gain for one device of every matched pair, the reset devices included, and MR1 and MR2 are 0.3 um long.
     - ``tests/test_comparator.py``: the prediction within the band of 40 samples (3.84 mV predicted, 4.13 mV from signoff's 40 samples at commit 93e794c).
   * - 53
     - Each dummy's outer strip, which it owns alone, was given half a strip.
     - Low
     - The dummy's source takes the whole outer strip.
     - ``cells/comparator.spice``, held by signoff's ``rebuilt``.
   * - 54
     - A doubled second-stage gain term passed every test (94.5 dB predicted against 88.4 dB from the loop bench), because the predicted gain had no second simulation.
     - High
     - The predicted DC gain is compared with an open-loop AC run of the written netlist at three corners.
     - ``tests/test_opamp.py``: ``test_predicted_gain_matches_ac``, within 1 dB (+0.01 to +0.02 dB with the tables of commit 41e9d03).
   * - 55
     - The predicted phase margin was 8 to 12 degrees above the ``loop`` bench. The kit's models give the drain 40% of the channel charge (``xpart = 0``), so each drain current lags its gate by 0.4 Cgs/gm, about 63 ns for the long input pair, which the prediction left out.
     - Medium
     - The prediction adds the pair's lag as a right half-plane zero and M4's lag to the mirror zero, M1's gate to the output node, and the overlap capacitances to every gate.
     - ``tests/test_opamp.py``: ``test_predicted_phase_margin_matches_the_loop_bench``, within 3 deg (-1.3 to -1.5 deg at three corners).
   * - 56
     - A halved offset sigma passed every test (0.52 mV against 1.05 mV).
     - High
     - The offset sigma is compared with a hand figure from the kit's matching constants and gm3/gm1 of the ngspice operating point.
     - ``tests/test_opamp.py``: ``test_offset_sigma_by_hand`` and ``test_matching_constants_are_the_kit_values``, within 3%.
   * - 57
     - The Verilog-A model read about 100 degrees of phase margin against 79.7 from the transistors, and a flipped zero sense passed every test (24.8 deg with the same UGB).
     - High
     - The model gains the mirror's pole and zero, the pole of Rz and the pair's lag, and is held to the transistor loop.
     - ``tests/test_veriloga.py``: gain within 0.5 dB, UGB within 10% and phase margin within 3 deg of the transistor loop, and within 1 deg of the prediction.
   * - 58
     - A halved centroid distance in the layout check passed every layout test, and the pick of the worst matched pair had no test.
     - Medium
     - The A B A B cases are held to the finger-pitch arithmetic, and the worst pair is picked by its own function.
     - ``tests/test_layout.py``: ``test_abab_centroid_distance`` (one and two pitches within 1 nm) and ``test_worst_pair_in_both_orders``.
   * - 59
     - A block ring made p+ tap in n-well, a cut M6 ring and an M6 ring made n-tap all passed the layout check, and a failing ring was not named.
     - High
     - The check reads the tap type from the implant and the well, judges every member ring of a block with its own type and net, and names the ring that fails.
     - ``tests/test_layout.py``: ``test_edited_block_fails`` with seven edits of a built ``opamp.gds``, and ``test_ring_type_and_net``.
   * - 60
     - The check skipped groups whose finger order the placer chooses (the M8/M5 mirror and M7), although ``doc/layout.md`` called the mirror common-centroid.
     - Medium
     - Every two devices of a matched group are checked. M8 and M5 meet the check. M7 sits 31.146 um from both in the block, which stacks the ``opamp_m7`` placements below the mirror.
     - ``tests/test_layout.py``: ``test_block_centroids``, with M8-M7 and M5-M7 as listed misses, and ``kimta inspect``, which prints them on every run.
   * - 61
     - In a scan of 144 lookups between grid points, 16 read gds more than 10% off, all at VDS of 0.075 or 0.15 V (-16.2% for a pfet of L = 0.5 um at 1 uA per square). A 1/1 um nfet at VSB 0.15 V and VGS 0.45 V read ID 45% high, because VSB was interpolated linearly in weak inversion.
     - High
     - VDS points at 0.075, 0.15 and 0.25 V, and ID, gm, gds, gmb and cgg interpolated geometrically in VGS and VSB.
     - ``tests/test_lookups.py``: 279 lookups per device between grid points against ngspice within 10% (worst 9.4%), and the two cases of the review (within 1%).
   * - 62
     - The gate capacitance that the sizer used left out the overlap capacitances, which add 12 to 23% to the nfet's at L of 1 um and below.
     - Medium
     - The tables carry cgso and cgdo, and the sizers use cgg + cgso + cgdo.
     - ``tests/test_gmid.py``: the gate capacitance against a single-device ``.op`` within 1%, and the overlaps' share at L = 0.5 and 1 um.
   * - 63
     - ``fits.csv`` gave n only from the steepest slope, which lies at 1e-19 to 1e-13 A, where no device of the blocks works.
     - Low
     - ``n_10na`` gives n = 1/(UT gm/ID) at 10 nA per square beside it.
     - ``tests/test_fits.py``: ``test_working_n_matches_the_current_slope``, within 5%.
   * - 64
     - The committed tables were 100 MB of xz, and each regeneration added as much to the history.
     - Medium
     - A VGS step of 25 mV with the three new VDS points gives 33.5 MB.
     - The lookup and prediction tests above, on the tables of commit 41e9d03.
   * - 65
     - ``make opamp`` started one ngspice run per job whatever the core count, and CI had not been timed on 2 cores.
     - Low
     - Every parallel run is capped at the cores that the process may use (its affinity, so ``taskset`` counts), and ``.ci/run`` prints each stage's time.
     - ``tests/test_sizer.py``, and the 2-core CI run recorded in the README.
   * - 66
     - ``.ci/run`` ended its pending stage with ``|| true``, so a missing or unreadable ``signoff/pending`` passed.
     - Medium
     - ``kimta pending`` reads the list and fails on a missing file, an unreadable file or a garbled row, and CI fails with it.
     - ``tests/test_pending.py``.
   * - 67
     - ``test_edges_of_the_table_load`` asserted nothing, and ``test_dummies_lie_below_the_table`` could not fail because its gate voltage was always negative.
     - Low
     - The edge test holds the current at zero drain voltage and the body effect at the far corner, and the dummy test uses the dummies' bias from the written netlist's operating point.
     - ``tests/test_gmid.py`` and ``tests/test_opamp.py``.
   * - 68
     - ``pyproject.toml`` installed gdstk, but no module imported it.
     - Low
     - The layout check reads the built GDS with gdstk, so it shares no reader with the ``klayout.db`` generator.
     - ``tests/test_layout.py``.
   * - 69
     - The MIM side bound passed when loosened by a factor of 2, and the lower bound of ``by_density`` passed when dropped (below the table it clamped to VGS = 0). The minimum length, step 5's second-stage budget, the final checks on bandwidth at ss_hot, phase margin, gain, M5 headroom and offset, and the VDS bound and rising-current check of ``by_density`` had no case just past them.
     - Medium
     - Each check is written as "limit not met", so a nan figure also stops the sizer.
     - ``tests/test_limits.py``: a case just past and one at or just inside each limit, and a nan for each final check. Each check was loosened once in a copy, and a case failed for all 26 changes.
   * - 70
     - ``datasheet.read_values`` accepted ``nan``, and the worst value then depended on the row order (with the nan row last, phase margin showed met at 64 degrees).
     - Medium
     - ``read_values`` and ``worst`` refuse a value that is not finite and a row with the wrong field count, naming the file and line.
     - ``tests/test_datasheet.py``: nan and inf on either line, ``worst`` of unequal values in every order.
   * - 71
     - The block's trunks were ordered alphabetically, which put ``n1`` and ``out1`` on either side of ``out``, and ``out1`` ran beside ``out`` for 112 um at 0.36 um. ``inp`` ran beside ``out1`` for 87 um and ``inn`` beside ``n1`` for 77 um, each input beside its own half's drain.
     - High
     - The design lists the trunk order, with a supply trunk between ``out`` and every pair net (``shielded``), and the router refuses an order that puts an input trunk beside a drain trunk. The tail bus runs between each input bus and the drain buses in both input rows.
     - ``tests/test_routing.py``: the trunk order of both blocks, and four orders that must fail.
   * - 72
     - The extraction of the first op-amp layout gave ``n1`` 51.6 fF and ``out1`` 75.9 fF of wire, 47% apart, and a tail coupling of 10.07 fF to ``out1`` against 0.86 fF to ``n1``.
     - High
     - The two nets of each differential pair get buses of one span, stubs to the farther of their trunks, dummy stubs where one has more, and a top-up to equal total length; ``block.check_pairs`` refuses a block whose pairs differ in layers or by more than 5% in length. ``kimta wirecap`` holds the extracted wire capacitance of each pair within 10%.
     - ``tests/test_routing.py`` and ``tests/test_wirecap.py``; ``make wirecap`` in CI on both sign-off extractions (``n1``/``out1`` 51.30/49.37 fF at commit 0bb88a3).
   * - 73
     - With equal routing, ``n1`` still carried 16.5% more wire capacitance than ``out1`` (49.53 against 42.52 fF), because the load's four 1/16 um gates put their poly on ``n1`` (``opamp_load`` extracted alone: 21.6 against 13.3 fF).
     - Medium
     - A design may give a net extra dummy wire for capacitance that routing cannot balance, kept apart from the routed length. ``out1`` gets 50 um of met3.
     - ``make wirecap`` in CI (3.9%).
   * - 74
     - ``inn``'s poly bus was 34.6 um long with one contact at its end, and ``inp``'s 17.1 um.
     - Medium
     - Every finger runs to a head of its own, contacted in its middle, through a stem no wider than the head. Neighbouring short fingers of one net share one head, contacted in its middle.
     - ``tests/test_routing.py``: a head at the middle of every gate, a shared head in the middle of two, and two nets too close for heads, which must fail.
   * - 75
     - A supply shield trunk spanned only its own members, so ``d1``, beside ``vss``, and ``d2``, beside ``vdd``, saw shields of different length. ``d1`` carried 19.2 fF and ``d2`` 21.8 fF, and the thresholds printed by the mismatch runs of that extracted comparator averaged about +5.7 mV.
     - High
     - Every supply trunk spans the whole block.
     - ``make wirecap`` in CI on the comparator.
   * - 76
     - In the comparator's logic rows the buses stood in name order, so ``outn`` lay beside ``x1`` (4.4 fF) and ``outp`` beside ``x2``. The extracted comparator's hysteresis read 0.42 mV against the 0.5 mV row.
     - Medium
     - The logic rows list their buses in mirror order with ``b1`` and ``b2`` between the regeneration nodes and the latch outputs. ``cmp_offset`` at tt then read 0.117 mV.
     - The comparator's sign-off run (hysteresis row).
   * - 77
     - With non-zero stored wiring, step 6 named its wiring allowance on ``d1`` exactly as the stored wire on ``d1``, and ngspice refused the deck.
     - Medium
     - The allowance capacitors carry a name of their own.
     - ``tests/test_comparator.py``: ``test_allowance_capacitors_keep_their_own_names``.
   * - 78
     - The LEF writer gave a port with no known direction ``INOUT SIGNAL`` without a word, and the datasheet writer served only the op-amp.
     - Low
     - An unknown port fails naming it, and ``kimta datasheet --block comparator`` writes the comparator's sheet.
     - ``tests/test_views.py`` and ``tests/test_datasheet.py``.
   * - 79
     - The centroid check grouped the single-finger reset devices MR1 and MR2 as a mirror, because they share gate, source and bulk, and a row of single fingers can have no common centroid.
     - Low
     - Devices of a row of separate devices join no matched group. Their mirror placement is not checked.
     - ``tests/test_routing.py``: the comparator's rings and its four matched pairs.
   * - 80
     - Review of commit 0bb88a3: the extracted comparator draws 709 fJ at ``ss_hot`` against 210 fJ on its schematic and the 200 fJ row, with 14.6 to 28.8 fF of wire on every switching node against the sizer's 2 fF allowance. Drawn without the pair rules it drew 626.9 fJ.
     - High
     - Open. The row stays on ``signoff/pending`` (``unmet:energy``, 731.8 fJ at commit 3f057e0). The fix is a floorplan of two mirrored halves with rows abutted in signal order and short local straps, and a check of each node's absolute wire capacitance against the allowance.
     - The comparator's sign-off run; ``doc/comparator.md``, "Energy".
   * - 81
     - Review of commit 0bb88a3: with no mismatch the extracted comparator's threshold read +3.41 mV at ``tt``, which the offset row, a sigma, cannot see. The cross-pair rows gave ``x1`` 0.185 um2 more drain diffusion than ``x2``.
     - High
     - Each finger of the cross pairs is an island of its own (``x1``/``x2`` now 0.2% apart), and ``d1`` carries 18 um of dummy met3, which nulls the threshold the rest of the wiring leaves (+6.12 mV without it). Dummies at the ends of the cross-pair rows were not added.
     - The sign-off run at commit 3f057e0: the 40 sample thresholds average -0.56 mV. No check gates the nominal threshold.
   * - 82
     - Review of commit 0bb88a3: the 10% tolerance of ``kimta wirecap`` lets 2.5 fF of difference between ``d1`` and ``d2`` pass, which moved the threshold 6.15 mV, and totals hide unequal couplings (``inp``-``d1`` 1.21 fF against ``inn``-``d2`` 0.83 fF).
     - Medium
     - Open. The 10% comes from the issue. Both inputs drawn above the pair row with every drain strap below was tried and gave couplings less alike (1.03 against 0.45 fF), so the row keeps the tail between each input and the drains.
     - ``doc/comparator.md``, "Layout".
   * - 83
     - Review of commit 0bb88a3: the stored wiring drops the inputs' coupling to the tail (3.4 fF each) and turns the coupling between twins (8.0 fF ``d1``-``d2``) into capacitance to ``vss``, so the sizer's kick at 1 and 5 mV read 25% under the extraction's.
     - Medium
     - Open. The one allowed iteration ran on the stored terms of commit 3915ee3. The next stored extraction should keep couplings between nets as such.
     - ``doc/comparator.md``, "Wiring and the neutraliser trim".
   * - 84
     - Review of commit 0bb88a3: step 5 kept 8 units, the top of its range, without saying so, while the worst kick still fell.
     - Medium
     - Step 5 says when its least lies at the top of the range. A search to 16 units, run once, fell by under 0.03 mV a unit, so the range stays at 8.
     - ``make comparator`` log; ``doc/comparator.md``, step 5.
   * - 85
     - Review of commit 0bb88a3: the clock's trunk stood between the latch outputs, and a held ``outp`` rose to 2.009 V at the clock's rising edge (1.909 V on the schematic).
     - Low
     - The clock's trunk now stands between two supplies. In the logic rows the clock bus still lies between ``outn`` and ``outp`` (3.5 and 3.3 fF), because the order that moved it put 1.65 fF more wire on ``x1`` than on ``x2``.
     - Not run again after the change.
   * - 86
     - Review of commit 0bb88a3: ``block.check_pairs`` compares the set of layers and the total length only, and ``check_trunk_order`` takes the inputs and drains from the position of the pairs in the list.
     - Low
     - Open, each kept as a case.
     - ``tests/test_routing.py``: two listed misses.
   * - 87
     - ``kimta measured`` looked for figures named ``spec.ROW.schematic``, which signoff writes for a run on the schematic. On the extracted netlist signoff names them ``spec.ROW``, so CI at commit 178f18f failed with "row offset_sigma has no figure" although every row had one.
     - Medium
     - A row's figure is ``spec.ROW`` or ``spec.ROW.`` with a netlist after the dot.
     - ``tests/test_measured.py``: signoff's report of the extracted run at commit 178f18f, each row removed from it, and a longer row name that must not count.

Review of the preamplifier plan
-------------------------------

A feasibility study ran a first cut of the preamplifier around the signed-off op-amp at schematic level. One reviewer then read only the requirements, the plan and the limits files, and showed each fault with its own ngspice runs. Issue 12 built the sizer, the netlists and the benches, so each row below names the test or run that now holds its fix on the schematic. The layout and the extracted rows follow in issue 19.

.. list-table:: Preamplifier plan
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 88
     - (26) Two diode-connected pfet_01v8 of 10/2 um measured about 12 TOhm at tt, because the channel passes 2.4 pA at a VSG of 0.5 V. The lower cut-off ran from 0.0009 to 2.9 Hz over five corners and the output DC to 1.17 V at -40 C.
     - High
     - A replica-biased NMOS pseudo-resistor (18.7 to 46.5 Hz, 0.500 to 0.513 V in the study).
     - ``low_cutoff``, ``low_cutoff_floor`` and ``output_level`` at three corners in ``signoff run signoff/preamp.toml`` on the schematic of commit ca57881 (17.3 to 31.0 Hz, 0.500 to 0.514 V), and ``low_cutoff_mismatch`` over 40 samples (21.2 to 25.4 Hz at tt). ``tests/test_preamp.py`` compares the sizer's predicted cut-off with ``pre_ac`` at tt.
   * - 89
     - (27) With the unselected capacitors parked on the input side the summing node carries all 43 pF, and the noise at the 3 pF setting was 4,725 nV/rtHz against 465.
     - High
     - The gain switches sit at the summing node.
     - ``noise_3p`` at three corners on the schematic of commit ca57881 (at most 489.4 nV/rtHz at ``ss_hot``).
   * - 90
     - (28) With ``vcm`` as the parking node, fed through 1 MOhm, the upper cut-off at 3 pF fell from 68 to 4.9 kHz and ``gain_3p`` to 9.33 dB.
     - High
     - A low-impedance parking node of its own, and benches that feed ``vcm`` through the largest source impedance the datasheet allows, with its noise.
     - ``benches/preamp/source.inc`` feeds ``vcm`` through 100 kOhm, the most that the datasheet allows after row 110, and the parking node ``vpark`` through 10 kOhm in every bench, so ``pre_ac`` and ``pre_noise`` include both. ``make preamp`` stops when the benches' resistors differ from the design file's.
   * - 91
     - (29) Under 10 mV peak to peak at 1 kHz the output's mean rose from 0.500 to 0.599 V, and single-period THD fell from 10.7% to 0.51% over twenty periods at tt.
     - Medium
     - ``pre_thd`` waits until the period-to-period change of the mean is below a stated bound, fails if it never is, and prints the mean.
     - ``pre_thd`` with a bound of 0.2 mV a period and four whole periods (``python -m kimta.premeasure thd``), and ``tests/test_premeasure.py``, where a record whose mean drifts 1 mV a period fails.
   * - 92
     - (30) After a 20 ms burst of 50 mV at 1 kHz at 30 pF the output sat on the rail until about 30 ms and came back within 10 mV after 221 to 296 ms.
     - Medium
     - The binding row ``recovery`` at 1 s and the bench ``pre_burst``.
     - ``recovery`` with ``pre_burst`` at three corners on the schematic of commit ca57881 (23 to 41 ms with the balanced element of row 109), and the recovery measurement's test on an exponential of known time constant.
   * - 93
     - (31) The plan placed the signed-off op-amp unchanged and also asked for more bandwidth. The upper cut-off at 30 pF and ss 85 C was 7.94 kHz against 8 kHz, before extraction.
     - Medium
     - The preamplifier has its own op-amp, sized by the same sizer for its load and bandwidth, inside the 2 uA.
     - ``make preamp`` sizes ``preamp_opamp`` (1.30 uA) from the preamplifier's rows, and ``high_cutoff`` holds 9.59 kHz at ``ss_hot`` on the schematic of commit ca57881. Issue 19 judges it after extraction.
   * - 94
     - (32) The pseudo-resistor's current saturates at about UT 2 pi f_low Cf, about 5 pA at ss 85 C, and about 1.5 pA of summing-node junction leakage pulls the same way (10.8 mV at the output).
     - Low
     - The sizer holds the ceiling at 85 C to three times the summed leakage.
     - Step 3 of ``make preamp`` stops when the ceiling at ``ss_hot`` or ``ff_hot`` is under three times the leakage of the six strips on ``sum`` and ``mid`` (2.05 pA; ceiling 7.46 pA at commit ca57881), and ``output_level`` at ``ss_hot`` (0.514 V).

Review of the comparator's energy plan and the preamplifier's layout plan
-------------------------------------------------------------------------

A study took the first drawn comparator's energy apart net by net. One reviewer then read only the requirements, the plan and the limits files and showed each fault with its own ngspice runs.

.. list-table:: Comparator energy and preamplifier layout plans
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 95
     - (33) With the trimmed netlist (no neutraliser units, 0.15 um resets, 0.42 um buffer PMOS), equal wire on all twelve switching nets gave 168.4 fJ at ss 85 C with none, 218.9 fJ at 2 fF and 291.1 fJ at 5 fF.
     - Medium, stretch row
     - The wiring is judged by its energy, about 31 fJ in all, with each net's extracted capacitance printed.
     - Not built yet. Issue 17 draws the compact floorplan and judges ``energy`` on its extraction, with the per-net table of ``kimta wiring``.
   * - 96
     - (34) Setting ``ad`` and ``pd`` of all eight pair fingers to zero saved 4.3 fJ at ss 85 C.
     - Medium
     - Dropped from the plan. The route with margin is a first stage whose integration stops by itself, under its own review.
     - Not built yet. Issue 18 records the attempts for ``energy``.
   * - 97
     - (35) A one-row A A B B B B A A pair mirrors onto itself, so a check for each device's twin at its mirror position fails on a correct pair, and cross-pair halves in opposite halves fail the centroid check.
     - Medium
     - The pair is a two-row cross-quad judged by its centroids, and every per-half device is judged by its mirror twin only.
     - Not built yet. Issue 17 adds ``make inspect`` on the new floorplan with a shifted device and a broken quad as planted cases.
   * - 98
     - (36) The feedback array at 2 units moves ``gain_30p`` by 6 dB, while 35 fF from ``out`` to the summing node moves it by about 0.34 dB.
     - Low
     - None in the plan. The summing node's coupling to each net is printed after extraction and the gain rows are judged after extraction.
     - ``gain_30p`` at the three corners in ``signoff run signoff/preamp.toml`` on the extracted netlist, and ``make wirecap``, which prints the summing node's capacitance to each other net in CI (row 139).

Review of the op-amp's second revision
--------------------------------------

One reviewer read only the requirements, the plan, the limits file and a description of the change, and showed each fault with its own ngspice runs of the built netlist (commit 7c706f5, M9 with 8 fingers), with the sizer's wiring terms as capacitors to ``vss``. The numbers in brackets are the review's own.

.. list-table:: Op-amp second revision
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 99
     - (1) M9 sits below threshold, so Rz follows ``out1``, and ``out1`` falls by 19 mV as the output rises from 0.1 to 1.7 V (M6's drain lowers its threshold). Rz gm6 at ``ff_cold`` went from 8.69 to 4.43, and the phase margin from 61.1 deg at 0.5 V to 54.8 deg at 1.5 V and 53.9 deg at 1.7 V. With M9's gate at ``vdd`` it stayed near 62.5 deg.
     - High
     - Step 9 places the zero on p2 at ``ff_cold`` with the output at 1.2 V (``rz_output``), which gives M9 6 fingers. The project's row ``phase_margin_swing`` holds the least phase margin with the output at 0.2, 0.9 and 1.6 V to 55 deg at every corner.
     - signoff's ``spec`` on ``phase_margin_swing``: 60.7 deg at ``ff_cold`` after extraction at commit cfaa7a7. ``tests/test_benches.py`` holds ``loop_swing`` to ``loop_high`` at each level, with the least at either end.
   * - 100
     - (2) Each replica device is a single 1 um2 finger, and M9 below threshold turns their threshold mismatch into Rz with ln(Rz gm6) of sigma 0.20. Over 40 samples at ``ff_cold`` the phase margin had a sigma of 4.1 deg and a least of 54.2 deg, against 0.48 deg with the gate at ``vdd``.
     - Medium
     - The zero placed at 1.2 V raises the phase margin at 0.5 V by about 6 deg, and the project's row ``phase_margin_mismatch`` holds every one of 40 samples at ``ff_cold`` to 55 deg. Larger replica fingers were not tried, because each halving of the replica's density multiplies M9's fingers. Mismatch at the top of the swing is judged by no row.
     - signoff's ``spec`` on ``phase_margin_mismatch``: 58.6 deg (sample 34) after extraction at commit cfaa7a7. Open for the top of the swing.
   * - 101
     - (3) The settling row does not find the doublet, and the spread check rewards ringing. A gate-at-``vdd`` design with Rz 5% lower settled in 5.38 us and passed the 5.50 us row, the spread check failed the signed-off schematic (1.99 to 1, 1.71 us at ``tt`` entering the band on its first lobe) and passed a design of 16 M9 fingers with 49.7 deg of phase margin.
     - Medium
     - ``kimta spread`` is removed. ``settling`` stays as the settling that the specification's 200 kHz implies, and the zero's position is judged through ``phase_margin_swing`` and ``phase_margin_mismatch``. No figure judges the zero's position itself.
     - signoff's ``spec`` on ``settling``. Open for a direct figure of the zero.
   * - 102
     - (4) The range bench judges the DC gain alone. At ss -40 C it puts the top of the input range at 0.96 V, where the unity-gain frequency has fallen to 4.5 kHz, and the 200 kHz row already fails from 0.74 V. The output swing's 1.7 V had 53.9 deg at ``ff_cold`` (before fault 99 was mended).
     - Medium
     - Open. The bench keeps the definition of the issue that asked for it. The datasheet's Ranges paragraph says that its edges hold the DC gain row alone and gives the 0.74 V. A range where gain, bandwidth and phase margin all hold needs an AC sweep at every point.
     - ``make ranges``; the paragraph in ``tests/test_datasheet.py``.
   * - 103
     - (5) The rejection bound assumes that the return node's shares are the same at the test frequency as at the crossover. A high-pass Miller path (Cc to a node that couples to ``out`` through about 9 pF and returns to ``vss`` through an ideal 536 kOhm) met 77.6 dB of ``psrr_vss`` at ``ss_hot`` at 1.60 uA, with 56.9 deg of phase margin and a 0.1% settling time of 20 to 27 us.
     - Medium
     - The bound in ``doc/sizing.md`` states its assumption. The path was not sized or built as an attempt: it needs a resistor of some 500 kOhm without an ideal element and a 9 pF capacitor, and its settling time is four times the ``settling`` row.
     - Open. ``doc/sizing.md``, "Rejection of vss".
   * - 104
     - At ss -40 C and 1.62 V the tail keeps 54 mV of source-drain voltage with the inputs at 0.5 V, and the unity-gain frequency falls to 219 kHz at 0.55 V.
     - Low
     - Open. The specification's corners are at 1.8 V, and the crossings run ff 85 C at 1.62 V, not ss -40 C.
     - Not run again.

Findings while building the second revision
-------------------------------------------

.. list-table:: Second revision
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 105
     - Steps 3, 5 and 7 took the pair's and the load's current as the reference current, which is right only for a tail of twice the reference. A tail of four times the reference printed gm1 1.78 uS and sized M7 for half the bandwidth.
     - Medium
     - Each step takes half the tail current.
     - ``tests/test_limits.py``: ``test_pair_and_load_take_half_the_tail``.
   * - 106
     - With the wiring terms in the first stage's capacitance, the pole estimates gm6 Cc/(C1 C2 + Cc (C1 + C2)) and 1/(Rz C1) put the predicted phase margin 2.3 to 3.0 deg under the loop bench, at the edge of the test's 3 deg.
     - Medium
     - The three poles of the stages with Cc and Rz in series come from the roots of their nodal equations. The prediction is then within 0.3 deg of the loop bench with the wiring on the schematic.
     - ``tests/test_opamp.py``: ``test_predicted_phase_margin_matches_the_loop_bench``.
   * - 107
     - The locked comparator limits gained the binding row ``quantiser_function``, so signoff's ``spec`` now judges the comparator, and the ``tool:`` row and ``kimta measured`` that stood in for it had nothing left to do.
     - Low
     - Both are removed.
     - The comparator's sign-off run: SIGNOFF PASS.
   * - 108
     - M10 mirrors the reference like M5 and M7, and the centroid check grouped it with them.
     - Low
     - M10 joins M8 and M5 in one common-centroid row (B B A A C C B B B B C C A A B B). Its distance to M7 joins the listed misses of M7.
     - ``make inspect``; ``tests/test_layout.py``.

Review of the preamplifier's first cut
--------------------------------------

Issue 12 built the preamplifier's sizer, netlists and benches with a pseudo-resistor whose two devices shared one replica at ``vcm``. One reviewer then read only the limits file, the plan (``doc/preamp.md``), the two netlists and the benches, and showed each fault with its own ngspice runs and its own measurement scripts at tt, ss 85 C (passives high) and ff -40 C (passives low). Rows 109 to 115 are its findings. The first row changed the architecture, and rows 116 onward are the findings of a second reviewer, with the same reading, on the balanced element.

.. list-table:: Preamplifier, first cut
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 109
     - ``distortion_100`` read 5.60, 3.48 and 6.55% against 1%. With its gates on one replica at ``vcm``, the element saturated at I0 when ``out`` rose above ``sum`` and conducted exponentially the other way, so it rectified the signal, and the output's mean rose to 0.60 V under 10 mV peak to peak. Plain rescaling cannot meet the row beside the leakage and recovery rows.
     - High, stretch row
     - A balanced element, each device's gate on a replica at its own outer end (MR at ``vcm``, MR2 at ``out``). On the schematic of commit ca57881 the row reads 0.84, 1.20 and 0.99%, the 1 kHz distortion 0.20%, the recovery 24 to 41 ms and the output's mean under signal stays near rest. The row still misses at ``ss_hot`` and stands in ``signoff/pending`` with the recorded attempts of ``doc/preamp.md``.
     - ``pre_thd`` in ``signoff run signoff/preamp.toml`` and step 5 of ``make preamp``.
   * - 110
     - ``vn_band_uv`` divides the output noise from 100 Hz to 8 kHz by the gain at 1 kHz, which gave 28.50 uVrms at ``ss_hot``. The integral of the input-referred density over the same band gave 30.50 uVrms, over the row, because the gain at 8 kHz is already 2.2 dB down. 146 nV/rtHz of the 383.8 at 1 kHz came from the 1 MOhm on ``vcm``.
     - Medium
     - The bench keeps the plan's definition of the figure. The datasheet now allows at most 100 kOhm on ``vcm``. On the schematic of commit ca57881 ``noise_band`` reads 26.2 uVrms at ``ss_hot``, and the input-referred density summed over the points of the sweep from 112 Hz to 7.94 kHz gives 27.8 uVrms.
     - ``noise_band`` at three corners. No row holds the input-referred integral.
   * - 111
     - Switching 30 pF to 3 pF and back at tt stepped ``out`` by 44.1 mV and took 7.8 ms to settle within 10 mV, because the replica's 1.45 nA dropped 1.45 mV across the 1 MOhm on ``vcm``, which ``vpark`` did not share.
     - Low
     - ``vcm`` is allowed at most 100 kOhm, which scales the step to about 4 mV. Not run again. Any op-amp offset adds to the step in the same way, times the array's units.
     - Open. No bench switches the gain.
   * - 112
     - Two pins high (``s10`` and ``s30``) at ``ss_hot`` gave 32.02 dB and an upper cut-off of 7.50 kHz, under the 8 kHz row.
     - Low
     - The decode stays one array per pin. ``doc/preamp.md`` states that the rows hold only the single settings and that the upper cut-off falls with more input units.
     - ``tests/test_preamp.py`` runs ``s3`` and ``s10`` high at tt (22.33 dB against 22.28). No row holds the bandwidth with two pins high.
   * - 113
     - No bench measures stability, and ``pre_ac`` walks out from 1 kHz, so a peaked response would pass. The reviewer's step responses showed 0 to 4.3% overshoot at every setting and 2% settling of about 110 us at ``ff_cold`` (3 and 10 pF), a slow doublet of the nulling resistor.
     - Low
     - None yet.
     - Open. The second review (rows 116 onward) ran the balanced element's stability.
   * - 114
     - ``pre_thd`` takes the first period whose mean moved by at most 0.2 mV, whatever the frequency, and takes no later drift into account. At ``ss_hot`` and 1 kHz it read 0.392% where the record's last four periods read 0.375%.
     - Low
     - None yet. With the balanced element the 1 kHz mean settles within 0.2 mV a period at every corner.
     - Open. ``tests/test_premeasure.py`` holds the rule as the plan states it.
   * - 115
     - The plan said that the feed carried about 1 nA (the chain delivers 1.36 to 1.45 nA), called the output "around 0.5 V" although its mean rose to 0.60 V under signal, gave no amplitude behind the 100 nA of ``vpark``, and predicted 29.9 Hz at ``ss_hot`` from R = 2 U_T N / I_feed, where the leakage holds the element 8.85 mV off zero and the bench read 25.0 Hz.
     - Low
     - ``doc/preamp.md`` gives the delivered current, the amplitude (50 mV peak at 8 kHz) and the output level under signal with the balanced element. The sizer predicts the cut-off from a run of the element, not from the formula.
     - ``tests/test_preamp.py``: ``test_lower_cutoff_prediction_matches_the_bench`` (20.2 Hz predicted, 23.6 Hz in ``pre_ac`` at tt).

.. list-table:: Preamplifier, balanced element
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 116
     - The balanced element still rectifies at 1 kHz. With 5 mV peak at 30 pF the output's mean rose 23, 53 and 21 mV over rest in the 80 ms of ``pre_thd``, and with 20 mV peak it rose 335 mV (tt) and 415 mV (ss 85 C) over 300 ms. MP2 saturates at I0 only if ``vg2`` follows ``out`` times n (about 1.21), and the 1.45 nA feed slews the gates of 188 fingers at no more than 0.93 V/ms. A capacitor from ``out`` to ``vg2`` (5 or 10 pF) did not help.
     - Medium
     - None yet. The review proposes shorter MP2 and MR2 fingers at the same W/L, or a buffer on ``vg2``.
     - Open. No row holds the mean under signal, and no bench drives more than 5 mV peak at 1 kHz.
   * - 117
     - ``distortion_100`` reads 0.84, 1.20 and 0.995%. At 100 Hz the element's current is close to a square wave of height I0 (H3 near 1% at every corner), and at 85 C the leakage takes about a third of I0 one way, which gives 1.13% of H2 at ss 85 C.
     - Medium, stretch row
     - None yet. Halving the lower cut-off would roughly halve H3, but I0 must keep three times the leakage. Fewer or smaller n+ strips on ``sum`` and ``mid`` would allow both.
     - ``distortion_100`` in ``signoff run signoff/preamp.toml``, listed in ``signoff/pending``.
   * - 118
     - A skew of 15 mV between MP1 and MP2 (opposite signs) moved the lower cut-off from 22.9 to 20.9 Hz but raised the distortion at 100 Hz from 0.84 to 1.97% and shifted the output's mean by 60 mV. Twelve mismatch samples put the skew near 6 mV rms, so 3 sigma would give about 1.3% of H2. ``low_cutoff_mismatch`` samples only the cut-off.
     - Medium
     - None yet. MP1 and MP2 of several fingers each, with the replicas scaled to keep I0, would halve the skew.
     - Open. ``pre_thd`` does not run on the mismatch samples.
   * - 119
     - ``pre_thd`` prints ``out_mean_1k_v`` and ``out_mean_100_v``, but no row limits them, so a rectifying element passes every row. The settle bound of 0.2 mV a period is ten times looser at 1 kHz than at 100 Hz in volts a second, and at ss 85 C the 1 kHz mean still moved 0.2 mV a period when the window started (period 61 of 80).
     - Medium
     - None yet. The benches print the figures as the plan defines them.
     - Open, with row 114.
   * - 120
     - With ``in`` held at 0.5 V while ``vdd``, ``ibias`` and ``vcm`` ramp over 10 ms, ``out`` ran to 1.8 V, stayed there until about 50 ms, and came within 10 mV of rest at 302 ms at tt. Nothing latched. With ``in`` ramping with the supply it settled in 53 to 63 ms.
     - Low
     - None needed for the rows. A reset switch across the feedback unit at power-up would remove the slope of I0/Cf.
     - Open. No bench powers the block up.
   * - 121
     - No bench runs the loop or the state with no select pin high. The review's loop probe between ``sum`` and the op-amp gave one crossing at every state and corner, with 89.5 deg or more of phase margin (316 to 457 kHz with no pin high, 9.55 to 15.9 kHz at 30 pF), and the response peaks by at most 0.032 dB.
     - Low
     - None needed. The balanced element adds no low-frequency crossing.
     - The review's loop runs. Open as a bench, with row 113.
   * - 122
     - (33) With the trimmed netlist (no neutraliser units, 0.15 um resets, 0.42 um buffer PMOS), equal wire on all twelve switching nets gave 168.4 fJ at ss 85 C with none, 218.9 fJ at 2 fF and 291.1 fJ at 5 fF, 24.5 fJ for every fF a net. A layout held to a flat 5 fF a net would miss the 200 fJ row by 91 fJ.
     - Medium
     - The wiring is judged by its energy. ``kimta wiring`` prints the extracted wire of each of the twelve nets, and the sizer's stored terms carry it into every run.
     - ``energy`` in ``signoff run signoff/comparator.toml`` on the extracted netlist at the three corners, and the per-net table of ``kimta wiring`` in ``doc/comparator.md``. The mirrored floorplan carries 1.0 to 9.9 fF a net and gives 294.0 fJ at ss 85 C, so the row stays in ``signoff/pending``.
   * - 123
     - (34) Setting ``ad`` and ``pd`` of all eight pair fingers to zero saved 4.3 fJ at ss 85 C, so the pair's drain diffusion is no lever for the energy row.
     - Medium
     - Dropped from the plan. A first stage whose integration stops by itself is the route with margin, under its own review (issue 18).
     - The attempts recorded for ``energy`` in ``doc/comparator.md``.
   * - 124
     - (35) A one-row A A B B B B A A pair mirrors onto itself, so a check that looks for each device's twin at its mirror position fails on a correct pair, and cross-pair halves in opposite halves have centroids micrometres apart, which fails the centroid check. The one-row pair also puts one drain's fingers about 11 um apart and the other's about 4 um.
     - Medium
     - The pair is a two-row cross-quad (A B B A over B A A B) on the axis, judged by its centroids. Every other device is drawn on its own and judged by its mirror image about the quad's axis only, and a device on the axis by its own.
     - ``make inspect`` (``kimta.layout.inspect.check_mirror_cell``), and ``tests/test_mirror.py`` with a per-half device shifted by 0.5 um (``test_shifted_device_fails``), a quad with two fingers swapped (``test_quad_with_two_fingers_swapped_fails``) and the NMOS ring taken out, which must fail.

Review of the comparator's second cut
-------------------------------------

One reviewer read only the requirements, the changed plan (issue 18, "Second cut" in ``doc/comparator.md``), the limits file and the comparator benches, and showed each fault with its own ngspice runs of the plan's study netlist (four tail units a side in all, the NOR latch, 1 fF on each switching net).
Its runs are listed in the review's own record and were not repeated here.

.. list-table:: Comparator second cut
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 125
     - The first stage's headroom is 1.8 V less the input common mode less the pair's threshold, and every bench runs at 0.5 V. At ff -40 C ``cmp_decide`` gave 82.1 ns and 149.9 fJ at 0.5 V, 603.3 ns and 210.6 fJ at 0.7 V, no decision at 1 mV within the half period at 0.8 V (2.7 mV of hysteresis with no mismatch), and no threshold within 40 mV at 0.9 V. At ss 85 C, 0.9 V gave 373.0 ns and 262.5 fJ. With the pair's bulk on ``tail``, 0.7 V already lost the threshold.
     - High
     - The design file gives a common-mode window of 0.4 to 0.6 V, which the modulator must hold, and a window that leaves out the bench's 0.5 V stops the sizer. Step 7 runs ``cmp_decide`` at both ends at ``ss_hot`` and ``ff_cold`` and prints each figure. The bulk-on-tail variant stays a recorded kick attempt only. A window above about 0.6 V would need a first stage with more headroom, which this revision does not give.
     - Step 7 of ``make comparator`` (1104 ns at 0.6 V and ``ff_cold`` in the last run, past the 1 us row, so the modulator should keep nearer 0.5 V), and ``tests/test_comparator.py`` (``test_a_wrong_stage_input_fails_and_names_the_file[window off the common mode]``). The modulator's own benches will hold the window. Open.
   * - 126
     - The energy is worst at ff 85 C, which is no sign-off corner: 221.1 fJ against 159.1, 165.0 and 149.9 fJ at tt, ss 85 C and ff -40 C. With the clock high, 3.14 nA of the 3.24 nA drawn at ff 85 C flow through the clock inverter's 0.42/0.15 um PMOS, and 9.52 nA flow with the clock low after a decision.
     - Medium, stretch row
     - Not taken into the sizing, because the row is judged at the three sign-off corners. Step 7 prints the energy at ``ff_hot`` beside them. Longer PMOS devices for those that sit off against ``vdd`` were not tried.
     - Step 7 of ``make comparator`` prints the figure. Open.
   * - 127
     - The clock inverter inside the block draws a crowbar current that grows with the clock's edge time. At ss 85 C the energy was 165.0 fJ with 1 ns edges, 177.2 fJ with 5 ns and 208.8 fJ with 20 ns. The skew from ``clk`` to ``clkb`` (0.27 to 1.13 ns) and the charge that MRT passes while MT is on (under 0.5 fC) did no harm.
     - Medium, stretch row
     - ``doc/comparator.md`` states 1 ns edges on ``clk``, as every bench drives it, as a requirement on the modulator's clock driver, and the energy is counted at that edge.
     - The modulator's benches, once built. Open.
   * - 128
     - The stage does not stop at 0.4 V of droop as the plan said. At tt with 1 mV, ``ct`` fell from 1.80 V to 1.448 V in 20 ns and to 1.249 V by the end of the half period, and both drains reached the tail. The drain difference peaked at 49 mV at 38 ns while the latch fired, so a gain read at another instant, or a hand figure with the factor 1/2 of the differential dropped, can differ by about 2.
     - Low
     - The plan describes a stage that integrates until the drains reach the tail. The gain's hand figure takes M1's gm/ID weighted by its charge from the falling edge to the latch's firing (``p1`` through half the supply), times the drain's voltage at that instant, which is its integrated charge over its capacitance. It is compared with M1's threshold gain over M7's on the final netlist at ``tt``.
     - ``tests/test_comparator.py``: ``test_first_stage_gain_by_its_charge``, whose band of 0.7 to 1.4 fails a figure off by 2 either way.
   * - 129
     - Step 2 measured M7's gain with the design file's tail count, and step 6 changes the count. A 10 mV offset on M7's gate moved the threshold by 0.730, 0.793 and 0.891 mV with 4, 3 and 2 units in all. A 10 mV offset on M5, M3, MR1, MR3 or MR5 moved it by 0.046 mV or less.
     - Low, stretch row
     - Step 2 runs at the lowest count and again with the count that step 6 keeps. Step 7 predicts the offset from the threshold gains of the final netlist.
     - Steps 2, 6 and 7 of ``make comparator``, and ``cmp_offset`` over 40 samples in signoff.
   * - 130
     - The tail floats through reset and leaks into the grounded drains, so its level at the falling edge depends on the corner (1.178 V at tt, 1.087 V at ss 85 C, 1.064 V at ff 85 C), and the surge when MT joins ``ct`` grows as it falls. The worst kick was 2.56 mV at tt and 2.83 mV at ff 85 C, which signoff does not run, and the kick with the reference side stiff was 4.12 and 4.78 mV.
     - Low, stretch row
     - Step 6 adds ``cmp_kick`` at ``ff_hot`` to the worst kick by which it chooses the count. Every ``cmp_kick`` run prints the stiff-side kick (``kick_stiff_mv``) beside the row.
     - Step 6 of ``make comparator``.
   * - 131
     - From reading the plan, with no run: the planned tests covered only a tail count of 0 and an unknown stage, the plan did not say what the sizer does when no count or option qualifies, and no tie rule was given.
     - Low
     - A count with a wrong decision is never chosen, and wrong decisions at every count stop the sizer, because ``quantiser_function`` is binding. Where no count holds both budgets, the least kick among the counts that hold the decision budget is kept, since the decision row can still be met after extraction, and where none holds that either, the least energy, with the miss printed, because those rows are stretch rows. The M7 option with the least predicted offset is kept where none meets the aim. Equal kicks go to the fewer units. A count that makes no decision within the half period is refused.
     - ``tests/test_comparator.py``: a negative, fractional and missing tail count, a reversed range, an empty and a zero-length option list (``test_a_wrong_stage_input_fails_and_names_the_file``), equal kicks in both orders (``test_equal_kicks_give_the_fewer_units``), wrong decisions at every count (``test_every_count_with_a_wrong_decision_stops_the_sizer``), a starting count outside the range (``test_a_starting_count_outside_the_range_fails``) and the budget cases in both orders.

Findings while drawing the second cut
-------------------------------------

These cases came up in the first sign-off run of the drawn second cut and in the extractions that followed, each shown by ``signoff run`` or by the project's benches on a ``signoff extract`` netlist.

.. list-table:: Comparator second cut, layout
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 132
     - In the first sign-off run of the drawn second cut, ``cmp_decide`` at tt stopped the spec check: decision 4, at 1 mV below the thresholds of -4.23 and -4.33 mV that the search had found after its 100 mV presets, took ``x2`` low after a 1 mV decision of the other sign, where the same input had taken ``x1`` low after a 100 mV one. The extraction coupled ``d2`` to ``tail`` by 1.51 fF and ``d1`` by 0.56 fF, and ``d2`` to ``clkb`` by 1.63 fF and ``d1`` by 0.73 fF, because MT and MIN had their drain on one side of the axis, the tail and ``clkb`` rose off the axis, and ``clkb`` crossed the quad's channel beside one drain's track. Each pair was within 10% in total, which ``make wirecap`` judges, so the coupling to switching nets went unseen.
     - High
     - MT has two fingers with its drain on the axis. Each half has its own clock inverter. A net that is its own mirror image rises on the axis or at mirror positions, and where its drops lie outside the pairs' it runs in two halves. Twins that do not overlap share a track, and the tail's track leads each channel (``lead`` in the design file), so that it runs beside the long track of ``d1`` in one channel and of ``d2`` in the other. The extraction of the signed-off layout gives ``d1`` and ``d2`` 1.74 and 1.65 fF to ``tail``, 0.64 and 0.65 fF to ``clkb`` and 0.64 fF each to ``clk``, and its sign-off run makes every decision right.
     - ``cmp_decide`` at the three corners in ``signoff run signoff/comparator.toml``. ``tests/test_mirror.py`` holds the track and riser rules (``test_twins_that_do_not_overlap_share_a_track``, ``test_halves_of_a_mirrored_net_share_a_track``, ``test_a_lead_net_takes_the_first_track``, ``test_a_mirrored_net_rises_on_both_sides``, ``test_drawn_pairs_and_the_tail_rise_as_mirror_images``). No project check measures coupling to switching nets by pair, which stays a listed miss.

Findings while drawing the preamplifier
---------------------------------------

These cases came up while the preamplifier was drawn, checked and extracted (issue 19), each shown by ``signoff run``, ``signoff extract`` or ``make inspect`` on the built layout.

.. list-table:: Preamplifier layout
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 133
     - Both netlists carried the n-well diode (``sky130_fd_pr__model__parasitic__diode_pd2nw`` from ``vss`` to ``vdd``), which no layout holds and Magic does not extract, so LVS of ``preamp_opamp`` and ``preamp`` failed with one diode in the schematic and none in the layout.
     - High
     - The netlists carry no n-well diode. Every n-well sits on ``vdd``, so the diode only adds to the supply current, and the junctions of every finger stay in the netlist.
     - ``lvs`` in ``signoff run signoff/preamp.toml``. ``tests/test_preamp.py`` (``test_every_finger_carries_its_junctions``) holds the junctions and the absence of the diode.
   * - 134
     - With both gates of an array's switches on one side, the select and park gates stood too close for heads of their own, and with heads on both sides the shared plate strip could not reach a bus past the pads.
     - Low
     - Each switch is an island of its own, and the netlist gives each its whole plate strip, so seven strips sit on ``sum`` and ``mid`` with the 30-unit array selected. Step 2 of ``make preamp`` counts them.
     - ``lvs`` in ``signoff run signoff/preamp.toml`` and step 2 of ``make preamp``.
   * - 135
     - Magic's latch-up rule LU.2 found 326 places where the replica rows, 150 um long inside one p-tap ring, lay more than 15 um from a p-tap.
     - High
     - P-tap strips lie between the rows of the group, clear of the ring's tap and tied to it on li, so that the ring stays one closed ring that ``make inspect`` can judge.
     - ``drc`` in ``signoff run signoff/preamp.toml``. ``make inspect`` finds the group's p-tap ring on ``vss``.
   * - 136
     - The ``vss`` shield's via stack stood 0.9 um from a dummy's capm, against the 1.34 um that capm.11 asks of unrelated met3, and the dummies' tabs beside narrow bridges left met3 notches (met3.2, met3.3d).
     - Medium
     - The shield is tied 2 um below the array, and a bridge spans its plate's full width.
     - ``drc`` in ``signoff run signoff/preamp.toml``.
   * - 137
     - A dummy shorted through the unit's full via3 array made Magic's resistance extraction split ``vss`` into 57,824 of the netlist's 64,088 resistors (``signoff run`` of commit 0e5b911), which would slow every extracted bench.
     - Medium
     - A dummy keeps the unit's capm and plates with 16 via3 in its middle, and the tap strips take a contact every 5 um. ``signoff extract`` then gave 8,031 resistors, 1,767 of them on ``vss``.
     - ``pex`` in ``signoff run signoff/preamp.toml`` prints the resistor count.
   * - 138
     - The replicas' finger count from step 3 (161 once the switches had separate plate strips) did not split into pairs of fingers mirrored about the element, so the group could not share one centroid.
     - Medium
     - Step 3 rounds the count down to a multiple of four, which only raises the current ceiling, and the group generator refuses any other count.
     - ``make inspect`` (centroids of MR, MR2 and the element). ``tests/test_preamp_layout.py`` (``test_replica_counts_that_do_not_mirror_fail``).
   * - 139
     - Magic's extraction puts the met4 over met3 under every unit's capm in parallel with the unit, 44.6 fF a unit of C30 and 43.9 fF on CF, which ``make wirecap`` shows as 43.9 fF from ``sum`` to ``out``. Alone on CF it would lower ``gain_30p`` by 0.37 dB.
     - Low
     - None needed, because every unit carries the same share and the gains keep their ratios. The gain rows are judged on the extracted netlist, and ``make wirecap`` prints the summing node's capacitance to each net.
     - ``gain_3p``, ``gain_10p`` and ``gain_30p`` at the three corners in ``signoff run signoff/preamp.toml``, and ``make wirecap`` in CI.

Review of the preamplifier's layout
-----------------------------------

One reviewer read only the requirements, the plan, issue 19 and the layout's description in ``doc/preamp.md``, and ran small ngspice decks of its own at 85 C (an n-well junction, a lone unit capacitor, an off switch). The numbers in brackets are the review's own.

.. list-table:: Preamplifier layout, review
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 140
     - (1) The seventh strip on ``sum`` and ``mid`` raised the leakage to 2.39 pA at 85 C, so the replicas fell from 188 to 160 fingers, which leaves the current ceiling 1.8% over its target (8.76 against 8.62 pA at ``ss_hot``) and raises the lower cut-off by about 18%. ``distortion_100`` at ``ss_hot`` went from 1.20% to 1.45% on the schematic.
     - Medium
     - None in this issue. The switches keep an island each (row 134). Sharing the plate strip again, or one ``sum`` strip between two select switches, would take the count back up and is the route for ``distortion_100``.
     - Step 3 of ``make preamp`` prints the ceiling against its target at both hot corners, and stops when either falls under it.
   * - 141
     - (2) The ceiling is quoted only at ``ss_hot``, and the junction leakage is the same at every 85 C case (0.49 pA a strip).
     - Low
     - Step 3 already takes the least ceiling over ``ss_hot`` and ``ff_hot``. The strips are drawn at the netlist's 0.37 um, so the extracted junctions equal the sizer's.
     - Step 3 of ``make preamp``, and ``lvs`` in ``signoff run signoff/preamp.toml``.
   * - 142
     - (3) The figures in ``doc/preamp.md`` were the schematic's of commit ca57881 with 188 fingers.
     - Medium
     - The figures and crossings are replaced by the sign-off run on the extracted netlist.
     - ``signoff run signoff/preamp.toml`` and ``make preamp-crossings``.
   * - 143
     - (4) The 44 fF a unit is likely counted twice, because the capm plate sits at met4's potential and screens met4 from met3, while the kit's model of a 22.22 um unit already gives its whole 1.0008 pF. The term would also hide real wiring from ``sum`` to ``out`` inside its 44 fF.
     - Medium
     - The gain rows are judged on signoff's extraction as it is, where every unit carries the term. ``make wirecap`` prints each array's term a unit and the feedback plates' coupling beyond the input arrays' mean term, so that wiring from ``sum`` to ``out`` shows apart from it. The 218 fF stored for the sizer holds the feedback unit's term (43.9 fF) and none of the input arrays'.
     - ``tests/test_wirecap.py`` (``test_wirecap_command_prints_the_feedback_coupling_beyond_its_unit``) and ``make wirecap`` in CI.
   * - 144
     - (5) Under the switches the summing node's run lay next to ``out``'s, with no shield between them. (34.3 fF from ``sum`` to ``out`` outside the feedback unit takes ``gain_30p`` at ``ss_hot`` to its bound.)
     - Medium
     - The ``vcm`` run lies between the summing node's and ``out``'s. The plates ``p30`` and ``p10`` cross ``out`` only where its met2 drop passes their buses (0.13 and 0.11 fF).
     - ``make wirecap`` in CI, and ``gain_30p`` in ``signoff run signoff/preamp.toml``.
   * - 145
     - (6) The description gave no planted cases for the new layout checks.
     - Medium
     - A unit moved by half a pitch, a dummy left out, a centroid just past one pitch, miswired dummies and a missing or garbled layout must each fail.
     - ``tests/test_preamp_inspect.py``.
   * - 146
     - (7) A second feedback unit has only the middle column's spare place, and the replica current ten times too high is no whole series count of 25.
     - Medium
     - Two feedback units take rows 1 and 2 of the middle column and move C3 to rows 0, 3 and 4. The current fault cuts both feeds to 2 fingers in series, 9.86 times the current at tt.
     - ``tests/test_preamp_layout.py`` (``test_two_feedback_units_fill_the_middle_column``), ``tests/test_preamp_faults.py``, and the faults of ``signoff run signoff/preamp.toml``.
   * - 147
     - (8) Leaving the n-well diode out is sound only while every n-well sits on ``vdd`` (61 pA at 85 C for 1e4 um2, 0.003% of the supply row).
     - Low
     - Every PMOS row is drawn in an n-tap ring on ``vdd``, and LVS holds each bulk. The plan's line on n-well diodes holds for the study's netlist only.
     - ``make inspect`` and ``lvs`` in ``signoff run signoff/preamp.toml``.
   * - 148
     - (9) 160 fingers make 80 islands a replica over 12 rows, so the rows are unequal (seven islands, with five in each outer row).
     - Low
     - None. Mirroring about the element keeps the centroids together, which ``make inspect`` holds to 5 nm.
     - ``make inspect``.
   * - 149
     - (10) The op-amp target keeps a flat factor of 1.15 for extraction, and ``mid``'s extracted capacitance is not fed in.
     - Low
     - The extracted wiring of ``sum`` and ``p30`` (218 fF) is stored in ``designs/preamp.toml`` with the commit that made it. ``mid`` carries 0.13 fF, which ``make wirecap`` prints.
     - ``make preamp`` step 4 and ``make wirecap``.


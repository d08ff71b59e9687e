Design review
=============

The plan was reviewed once before design work started (findings D1 to D15), and a second reading of the plan
and the specification later gave two more cases (S1 and S2). The later cases R1 to R8 came from the landed
sweep and the plans of the next parts, R9 to R13 from the plan of the written models and the findings report, R14
and R15 from the plan of the repair of provenance, R16 from the plan of the grouped stand-in transients, and R17 from a trial of the
benches of the written models on damaged copies of the main job's output. V6 to V8 and V11 came from a reading of
the issues of the next release. Every finding below was
accepted. The table gives the failing case in short, the change that answers it and what now covers it. Where the part is not built,
the row says so and names the pending row that stands for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's plain cell SPICE has no layout parasitics, while its Liberty was characterised with them. OpenSTA
       put type I's ring path 13% above ngspice.
     - serious
     - Every ngspice run uses nand2_4 and inv_4 as extracted by ``signoff extract``. The netlist writer copies
       them into every oscillator netlist, so signoff's benches run the same cells.
     - ``Oscillator.NetlistHoldsSubcircuitThenCells``, and rows ``sta_type1`` to ``sta_type4`` of the ``sta``
       bench, whose engine reference runs the extracted cells. On the main job's models the ring paths read 2.48%,
       5.21%, 4.77% and 6.56% below the half-period for types I to IV, against a 10% bound.
   * - D2
     - A reader that counts EDGECAPACITANCE once puts met1 C 48% low, and every other row still passes.
     - serious
     - The reader is held to OpenROAD for every routing layer within 0.1%, and to hand values for met1.
     - ``TechOpenroad.KitTechLefMatchesOpenroad`` and ``TechLef.KitMet1MatchesHandValues``. OpenROAD prints only three
       digits, so ``sta/layer_rc_lef.tcl`` reads the same values at full precision.
   * - D3
     - No check loads the layer-RC file into OpenROAD, so a unit error in it passes.
     - serious
     - The written file is sourced in OpenROAD after the tt Liberty and compared with the LEF. Its first comment
       says that a Liberty in kohm and pF must be read first.
     - Row ``layer_rc_openroad`` of the ``layer_rc`` bench, which reads OpenROAD's values at full precision through
       ``sta/layer_rc_written.tcl``. ``LayerRcWriter.Met1AtTheOutsidePointMatchesTheHandValues`` holds the met1 line
       to 5.3574e-4 kohm/um and 1.01688e-4 pF/um at (1.20, 0.60), ``LayerRcCommand.MetalOneInOhmsIsSeen`` gives a
       file with met1 in ohm/um a figure far over the limit, and ``LayerRcCommand.MissingLayerLineFails`` and
       ``TechOpenroad.ReportMissingOrExtraLayerFailsNamingIt`` fail a layer missing from the file or from OpenROAD's
       report. The ``direct`` bench takes its wire values from the same full-precision report, and
       ``DirectCheck.TypeOneAgainstAHandWrittenDeck`` holds its type I period to a hand-written deck within 0.01%.
   * - D4
     - An alter inside a subcircuit by its local name prints an error and returns 0, so every corner runs at
       nominal.
     - serious
     - Alter by flattened name (``r.xosc.rwire1_2``), read every value back before the run, and fail on any
       ngspice line that starts with "Error" or says "no such".
     - ``EngineAlter.MisspeltElementFailsTheRun`` and ``EngineAlter.CmaxByAlterEqualsAFreshDeck`` (the altered
       run at Cmax against a fresh deck with no alter, within 0.01%). The planted fault ``rc_exchanged`` alters
       the resistors by the C scale and the capacitors by the R scale. It raises no flag, since the surfaces are
       self-consistent, and the recovery rows catch it (``recovery_inside_r`` reads 8.52%).
   * - D5
     - libngspice runs two OpenMP threads, and two workers on two cores ran 60 times slower.
     - serious
     - Every session sends ``set num_threads=1`` before the deck, and the setting is part of the cache key.
     - ``EngineThreads.OneThreadAfterTheFirstTransient``
   * - D6
     - The R axis at the outside point carries about 1.5% of deterministic error and 1% of noise, so a fixed
       seed list misses a 3% bound by chance.
     - serious
     - An oscillator study measures bias and sigma on the project's runs before the recovery rows are locked, and
       the calibration reports the bootstrap spread of (R_si, C_si). On the 100 committed samples (seeds 1000 to
       1099, never chosen, made in groups of similar step) the R axis at the outside point has +1.200% of
       deterministic error (+0.479% model, +0.721% bias) and 0.554% of noise, a margin of 3.2 sigma. The inside R
       axis has 6.8 sigma and both C axes over 29. The topology of the architecture was kept, because every margin is at least 3 sigma.
     - ``doc/oscillator_study.md`` (written by ``make study``), ``OscillatorStudy.MarginLimitFromBothSides``,
       ``OscillatorStudy.CommonBiasOnPlanesIsAllBiasPart`` and ``OscillatorStudy.NoiseIsTheBootstrapSigmaOfTheHiddenValue``
   * - D7
     - An absolute 3% bound on the scale factor lets R = 0.625 pass at a hidden 0.60.
     - moderate
     - The recovery rows bound the relative error on each axis.
     - ``Recovery.ErrorIsRelativeToTheHiddenValue`` (R = 0.625 at a hidden 0.60 reads 4.1667%),
       ``Recovery.FiguresMatchTheHandCalculation`` and the rows ``recovery_outside_c``, ``recovery_outside_r``,
       ``recovery_inside_c`` and ``recovery_inside_r`` (0.099%, 1.200%, 0.083% and 0.327% on the committed
       stand-ins).
   * - D8
     - With C 1000 times too large, a stop time set from the nominal period ends before one cycle, and the run
       fails instead of the recovery row.
     - moderate
     - The estimate is the Elmore delay of the deck's own element values, and a run goes on until its cycles
       converge, up to a cycle count.
     - ``Oscillator.EstimateMatchesTheClosedFormElmoreDelay``, ``EngineCache.FailedRunIsNotCached`` and the
       planted fault ``wire_cap_1000`` (every wire capacitor 1000 times its LEF value in the deck builder). In a
       copy type IV's nominal period is 8.71 us against 9.35 ns, every corner run converges in 8 cycles, and the recovery bench ends at (C, R) =
       (0.2, 0.2) at both points with a figure of 83.3% on ``recovery_outside_c``, the row that the fault names.
       The other three faults also end with figures (see D15).
   * - D9
     - A ``_ns`` header with values in ps passes every format rule, and models scaled by 5 are written.
     - moderate
     - The calibration writes its result with flags (an active bound, a residual above 2%, a D_si outside 0.5 to
       2 times its type's corner periods), names the row and the column with its unit, and exits non-zero when
       one is raised. It writes the layer RC, the SPEF and the cut Verilog only when no flag is raised, and removes
       those of an earlier run before it reads anything.
     - ``CalibrateCommand.NsHeaderOverPicosecondValuesRaisesTheRangeFlag`` (the committed outside CSV relabelled
       ``_ns`` raises the range flag on all four rows and exits 1), ``CalibrationFlags.RangeJustPastHalfAndTwiceTheCornerPeriods``,
       ``CalibrationFlags.ResidualJustPastTwoPercentInEitherSign`` and ``CalibrationFlags.ActiveBoundNamesTheAxisAndTheColumn``.
       The recovery bench reports a flagged point as a figure (``Recovery.FlaggedResultStillGivesItsPoint``), and
       the planted faults ``k3_negated``, ``wire_cap_1000`` and ``dsi_type1`` raise bound and residual flags (the
       second also four range flags) and still end with failing recovery figures. ``WrittenModels.WrittenReadBackAndRemovedOnAFlag``
       calibrates the outside CSV relabelled ``_ns`` into the folder of a good run and finds no model file left,
       and ``CalibrateCommand.FailedReadLeavesNoOlderModel`` does the same for a read that fails.
   * - D10
     - A SPEF written around the ring names the last net n4, while the cut Verilog has ``ring_in``.
     - moderate
     - The SPEF is written against the cut netlist, with the last wire as ``ring_out``.
     - ``SpefWriter.UnitsPortsAndTheLastNetAsRingOut`` and ``VerilogWriter.RingCutAtTheNandInput``.
       ``WrittenModels.WrittenReadBackAndRemovedOnAFlag`` has OpenSTA read every written SPEF and Verilog with no
       warning, then renames type IV's last net to n4 at the B pin and requires the ``spef`` bench to fail on
       OpenSTA's warning 1650.
   * - D11
     - ``set_layer_rc`` holds one value per layer, so type III played back from the file runs a 0.14 um wire.
     - moderate
     - Type III is played back from the reader's 0.28 um values. The first comment of the layer-RC file says that
       it carries minimum-width values scaled by the one point measured on met1.
     - ``LayerRcWriter.FirstCommentNamesMinimumWidthAndTheLibertyUnits``, and the ``direct`` bench, whose type III
       line names the LEF reader at 0.28 um times (R_si, C_si) as its source (0.2710136 ohm/um and 0.105920223 fF/um
       on the main job's models, against 0.5420272 and 0.101593623 at 0.14 um). ``PlayedWires.PerUmValuesSetEveryElement``
       and ``DirectDeck.ValuesWrittenInAndNoAlter`` hold type III's elements to the 0.28 um values.
   * - D12
     - One batch ``.tran`` step for all eight stand-in oscillators puts type I 4.8% off.
     - moderate
     - The oscillators run in groups of similar step, each group in one ``tran`` at its smallest member step, so no
       member runs coarser than its own step or finer than 0.8 times it. Only the members' probes are saved, and
       ``destroy all`` and ``delete all`` come before the next group. The step that ran and the group are recorded
       with every sample in ``samples.csv`` (R16). The deck with the ``tt`` section matches the engine's
       nominal-device periods at both points within 0.0033% (within 1e-7 when each oscillator ran alone).
     - ``StepGroups.RatioBoundInBothOrders``, ``StandinDeck.EachGroupRunsAtItsSmallestStepToItsLongestStop`` and
       ``StandinCommand.NominalSectionMatchesTheEngine`` (every oscillator within 0.01%)
   * - D13
     - The crossing-number test puts Cmin inside and Cmax outside the corners' own quadrilateral.
     - moderate
     - A three-way hull verdict (inside, on the boundary within 0.001, outside) with tests at every vertex and edge.
     - ``ReportHull.VerticesAndMidpointsAreOnTheBoundary``, ``ReportHull.OffsetsFromEachMidpointFollowTheBand``
       (0.0005 inside and outside each edge on the boundary, 0.0015 inside and outside), and the hand distances of
       ``ReportHull.CalibratedPointIsOutsideBeyondTheShortEdge`` (0.180250 at (1.20, 0.60)) and
       ``ReportHull.StandInPointIsInsideNearTheLongEdge`` (0.043768 at (1.03, 0.95)).
       ``FindingsCommand.MainJobThenCmaxFromItsOwnPeriodsThenFlagged`` calibrates Cmax's own nominal-device periods,
       which land 0.00017 outside the edge from RCmin to Cmax, and requires "on the boundary".
   * - D14
     - ``--scribe C,R`` reads the paper's (R, C) pair the wrong way round.
     - moderate
     - Named options ``--scribe-c`` and ``--scribe-r``, echoed with units.
     - ``ReportScribe.DistanceOffsetsAndNearestCorner`` (the paper's pair given as ``--scribe-c 1.15 --scribe-r
       0.90`` lies 0.304138 from (1.20, 0.60), with Cmax nearest), ``ReportScribe.OneOptionAloneFails``,
       ``ReportScribe.ValueThatIsNotAFinitePositiveNumberFailsNamingItsOption`` and
       ``FindingsCommand.ScribeOptionsFailNamingTheOption`` (also a value given twice), each failing before the sweep
       with the option named.
   * - D15
     - A build target that regenerates the stand-ins hides a fault planted in the deck builder.
     - moderate
     - No build target regenerates the stand-ins. A planted fault rebuilds only the ``wirco`` binary
       (``tests/faults/build.sh``) and is caught against the committed stand-ins.
     - The Monte Carlo stand-ins are committed in ``tests/cases/standin``. ``make standin`` is the only target that
       writes them (``make standin-nominal`` writes the nominal-device CSVs), each runs only when it is named, and
       neither is a prerequisite of any other target. The bench ``standin`` reruns eight samples and compares them
       with the committed periods (row ``standin_replay``) and writes nothing there. The four faults of the
       specification are ``[[fault]]`` entries of the sign-off, each failing the recovery row it names:
       ``rc_exchanged`` (``recovery_inside_r``), ``k3_negated`` (``recovery_outside_r``), ``wire_cap_1000``
       (``recovery_outside_c``) and ``dsi_type1`` (``recovery_inside_c``). The deck-builder fault moves every
       engine period and none of the stand-ins, which is the case of this finding.

Second review
-------------

Both cases were run with plain batch ngspice and OpenSTA outside the engine (``doc/probes``, with the commands
and tables there). Both held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A straight line of period error against wire length over types I, II and IV gives the wrong sign for a
       3 mm wire. At nominal against the outside point the errors are -5.77%, -9.14% and -2.03%, the
       least-squares slope is +1.67% per mm (+5.0% at 3 mm), and type IV, itself a 3 mm wire, is 2.03% fast.
       The sign is wrong at nominal, Cmin, RCmax and RCmin.
     - moderate
     - Report type IV's own signed error as the 3 mm margin, give slopes only between neighbouring lengths, and
       state which sign is optimistic.
     - ``ReportLongWireMargin.SlopesRunBetweenNeighbouringLengthsAtTheLeastWidth`` (no slope through type III and
       none from I to IV) and ``FindingsCommand.MainJobThenCmaxFromItsOwnPeriodsThenFlagged``, which holds the
       main job's nominal margin and both slopes to its own arithmetic on ``corner_periods.csv`` and the measured
       CSV. ``doc/findings_sample.md`` gives type IV's own -2.12% at nominal.
   * - S2
     - A SPEF writer that used minimum-width values for type III doubles R and lowers C by 4%, and OpenSTA's ring
       path moves by only +0.34% (1407.6 ps against 1412.4 ps), well inside the 10% STA bound.
     - moderate
     - Compare every SPEF net's total R and C with length times the LEF value at that wire's width times
       (R_si, C_si), within 0.1%.
     - Row ``spef_nets`` of the ``spef`` bench. ``SpefWriter.TypeThreeNetsAtTheirOwnWidth`` holds type III's nets to
       267.84 ohm plus two mcon of 9.30 ohm and to 106.02 fF at (1.20, 0.60), and
       ``NetComparison.TypeThreeAtMinimumWidthFails`` builds a type III SPEF at 0.14 um and finds R 93.5% off (the
       wire's R doubles and the mcon stay).

Later cases
-----------

R1 was found by feeding the corner sweep bad corner specs. R2 to R8 were worked by arithmetic on the landed fits
and on the plan of the worker pool, the projection, the stand-ins and the faults. R1 and R6 are answered in the
corner spec reader, which runs before any sweep, R5 in the sweep's own test, R3 and R7 in the measured CSV reader,
R2 in the projection, R4 in the calibrate command and the recovery bench, and R8 in the bootstrap, the projection
gains and the oscillator study. R9, R10 and R13 came from a reading of the plan of the written models. R13 is answered in the
script that keeps accuracy rows off the pending list, R9 in that script and the omitted list, and R10 in the
``sta`` bench's tests. R11 and R12 are answered in the findings report. R14 and R15 are answered in the inputs
that every result records, R16 in the stand-in generator and its samples file, and R17 in the readers that the four
benches of the written models share.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A spec with four corners, or with RCmin moved onto Cmax, is swept and fitted without a message. Four
       points leave the fit no degree of freedom, so every residual reads 0.0 ps.
     - moderate
     - The spec must hold nominal, Cmax, Cmin, RCmax and RCmin once each at five distinct points, and nominal
       must sit at (C, R) = (1, 1). Any other spec is an error that names the corner.
     - ``CalibCorners.FourCornersNameTheMissingOne``, ``CalibCorners.TwoCornersAtOnePointNameBoth``,
       ``CalibCorners.RepeatedNameFails``, ``CalibCorners.UnknownNameFails``, ``CalibCorners.NominalOffOneFails``
       and ``CalibCorners.FirstFaultInOrderIsNamed``
   * - R2
     - A Gauss-Newton step that is only clamped to the box stops at (C, R) = (1.00, 0.20) for targets made at
       (1.00, 0.10), where the least-squares point on that bound has C = 0.973. With wire C 1000 times too large it
       needs over 2,000 iterations, so the planted fault would end as an error.
     - serious
     - Each iteration holds a variable that sits on a bound with its gradient pointing outward (or whose step still
       points outward), solves the Gauss-Newton step over the free variables with Eigen's QR, backtracks along the
       projected path, and judges convergence on the projected gradient. On this sweep's fits (rounded as in the
       tests) the case above ends on R = 0.2 at C = 0.9714 in 2 iterations from every corner, and surfaces whose
       C terms are 1000 times too large end at (0.2, 0.2) in 2.
     - ``Projection.TargetPastTheRBoundEndsOnItAtTheOneDimensionalLeastSquares`` (the closed-form C on the bound,
       within 1e-9, from every start), ``Projection.TargetsFarBelowAndAboveStopOnABoxCorner``,
       ``Projection.WireCapacitanceThousandTimesEndsOnTheLowerCorner`` and
       ``Projection.IterationLimitOfOneFailsACaseThatNeedsMore``. A copy of the solver with the holding removed
       fails the first three. The planted fault ``k3_negated`` ends at (C, R) = (1.421, 0.2) at the outside point
       and fails ``recovery_outside_r``, and ``wire_cap_1000`` ends at (0.2, 0.2) and fails
       ``recovery_outside_c``, each an axis that fails whatever the bound handling.
   * - R3
     - The reader rejected every unparsed line, while the committed CSVs begin with a comment naming the command
       that made them.
     - moderate
     - ``#`` lines may stand before the header and nowhere else, and they are echoed in ``calibration.md``.
     - ``CalibMeasured.CommentBeforeHeaderIsEchoed``, ``CalibMeasured.CommentAfterHeaderIsRejected`` and
       ``CalibrationResult.JsonHoldsThePointFlagsAndHash``
   * - R4
     - Two calibrations that write one ``calibration.json`` let a bench read the first's result when the second
       stops early.
     - moderate
     - ``wirco calibrate`` removes ``calibration.json`` and ``calibration.md`` from its output folder before it
       reads its input, takes ``--out`` for a folder of its own, and records the SHA-256 of the bytes it parsed.
       ``wirco recovery`` calibrates each hidden point into ``NAME`` under the bench's own folder, hashes each
       measured file again and fails on a missing or garbled result, a point that is missing, not finite or not
       positive, and another input's hash.
     - ``CalibrateCommand.GarbledFileLeavesNoOlderResult``,
       ``CalibrateCommand.NominalStandinsGiveTheirPointsWithTheirHashes`` (each hash against ``sha256sum``),
       ``Recovery.MissingFileFails``, ``Recovery.GarbledJsonFails``, ``Recovery.ResultWithoutThePointFails``,
       ``Recovery.PointThatIsNotFiniteFails``, ``Recovery.ResultOfAnotherInputFails`` and
       ``RecoveryCommand.StaleResultBesideGarbledStandinPrintsNoFigures``
   * - R5
     - A worker-count test that runs two sweeps in one build tree finds every result of the second in the cache and
       starts no worker, so a pool that merged results in completion order would pass.
     - moderate
     - Each sweep of the test has its own empty output folder and cache, and the test counts the transients in every
       worker's ngspice log. A warm run must start no worker.
     - ``SweepWorkers.OneAndFourWorkersGiveEqualPeriods`` (one and four workers, every period equal bit for bit,
       five transients in each worker's log, then a warm run that starts none)
   * - R6
     - RCmin moved to (C, R) = (1.085, 0.89) sits on the line through Cmin, nominal and Cmax, and the five points
       are still distinct and not all on one line. The fit's condition number stays near 298, as for the committed
       spec, but RCmax's leverage is 1, so its residual reads 0.0 ps whatever the periods.
     - moderate
     - A spec is rejected when any corner's leverage exceeds 1 - 1e-6. The error names that corner and the four
       others, which lie on one curve k1 R + k2 C + k3 RC + k4 = 0. A spec with all five on one curve is rank
       deficient and names all five.
     - ``CalibCorners.RCminOnLineThroughCminNominalCmaxNamesRCmax``,
       ``CalibCorners.LeverageJustPastLimitOnBothSides``, ``CalibCorners.FiveOnOneCurveNameAll``,
       ``CalibCorners.CommittedSpecLeveragesBelowLimit`` and ``CalibCorners.LeveragesOfHandCaseInTwoOrders``
   * - R7
     - A reader that rejects only periods at or below zero accepts ``nan`` and ``inf``, and a range test written as
       d < 0.5 min or d > 2 max raises nothing for NaN.
     - moderate
     - The reader rejects any period that is not finite and above zero and any samples that are not a positive
       whole number, naming the line. The range and residual flags are written as "not inside", so a value that
       is not finite raises them.
     - ``CalibMeasured.ZeroPeriodIsRejected``, ``CalibMeasured.NegativePeriodIsRejected``,
       ``CalibMeasured.NanPeriodIsRejected``, ``CalibMeasured.InfinitePeriodIsRejected``,
       ``CalibMeasured.ZeroSamplesIsRejected``, ``CalibMeasured.FractionalSamplesIsRejected``,
       ``CalibrationFlags.RangeOfAValueThatIsNotFiniteRaisesTheFlag`` and
       ``CalibrationFlags.ResidualThatIsNotFiniteRaisesTheFlag``
   * - R8
     - A study that takes its deterministic error from the nominal-device recovery and its noise from a
       bootstrap centred on the sample median sees the median bias in neither. A bootstrap that reported the
       variance would print a 16.6 sigma margin instead of 7.1 and pass every listed test.
     - moderate
     - The bootstrap sigma of a median is held to 1.2533 sigma / sqrt(n) on a fixed set, and one projection gain
       to a hand finite difference. The study predicts the deterministic error from the nominal-device periods
       times one plus each type's measured median bias, in a model and a bias column. On the committed samples
       the bias part is +0.700% of R at the outside point and -0.288% at the inside point, and the bootstrap noise
       agrees with a second estimate from the gains and each type's median noise within 10%.
     - ``Bootstrap.SigmaOfAMedianMatchesTheNormalTheory`` (ratio 1.0123 within 10% with seed 1, which fails the
       variance, a factor of 2 and a 1 / n scaling), ``ProjectionGains.TwoPlanesMatchTheHandFiniteDifference``,
       ``OscillatorStudy.CommonBiasOnPlanesIsAllBiasPart`` and ``OscillatorStudy.NoiseFromGainsAddsTheTypesInQuadrature``
   * - R9
     - A type whose direct or STA figure missed would be omitted with its rows taken out of the configuration, and
       the pending check passed that, so the gate was gone for good. A direct miss removed the SPEF, which the
       direct run never reads, while the played-back layer RC still shipped.
     - serious
     - A direct row is never omitted. Only an STA miss leaves a type out of the written SPEF and Verilog, through
       one list, ``signoff/omitted_types``, that ``calibrate``, the ``spef`` bench and the ``sta`` bench read. The
       ``sta`` bench still times that type from a SPEF in its own folder. ``.ci/pending_accuracy.sh`` fails on a
       missing ``direct_typeN`` row, on a missing ``sta_typeN`` row of a type the list does not name, and on a
       listed type without its ``omitted:spef-typeN`` pending row. The Tcl names ``dmp_ceff_elmore``.
     - ``tests/ci/pending_accuracy_test.sh`` (a missing direct row and a missing sta row of an unlisted type fail, a
       missing sta row of a listed type passes), ``OmittedTypeCommands.CalibrateAndBothOpenStaBenchesReadTheOneList``
       (with type II listed, calibrate writes no type II SPEF or Verilog, the ``spef`` bench passes there and fails
       on the committed list, a type II SPEF put back fails it, and the ``sta`` bench times type II from its own
       SPEF), ``OmittedTypes.GarbledListFails`` and ``OmittedTypeCommands.GarbledListStopsCalibrateBeforeTheSweep``
   * - R10
     - A test that swaps the rise and fall traversals cannot fail, because the ring path is their mean. Feeding
       ``ring_out``'s rising slew to ``ring_in``'s falling edge moves the ring path by +0.65% to +0.85%, inside
       10%, and nothing sees it.
     - moderate
     - Type I's two traversals at fixed ``ring_in`` slews are held to a committed run, and a test copy of the Tcl
       with the slews crossed must move the ring path.
     - ``StaRingPath.FixedSlewsOfTypeOneHoldToTheCommittedRun`` (297.53 ps and 309.44 ps at 59.28 ps and 29.88 ps,
       within 0.1%) and ``StaRingPath.CrossedSlewsMoveTheRingPath``, which applies ``tests/sta/crossed_slews.patch``
       to a copy and saw type I's settled ring path move by +0.73%. The slew iteration is tested in
       ``tests/sta/slew_iteration_test.tcl`` (settled in one pass, at pass 20, and not settled, which fails).
   * - R11
     - Long-wire slopes tested for sign only. Lengths in units of 100 um give -0.372 and +0.354 instead of -3.72 and
       +3.54 %/mm, and dividing by the longer length gives -3.35 and +2.36, with every sign right.
     - serious
     - Both slopes at one corner are held to a hand value within 0.1%, and the sign of each margin is tested.
     - ``ReportLongWireMargin.SlopesRunBetweenNeighbouringLengthsAtTheLeastWidth`` (-5.82%, -9.17% and -2.10% give
       -3.7222 and +3.535 %/mm), ``ReportLongWireMargin.OptimisticSignFollowsTheRole`` and
       ``ReportLongWireMargin.FindingsJsonMarksOptimisticMargins``
   * - R12
     - Negative errors read as optimistic at every corner name Cmin, type III at -23.06%, as the worst, though a min
       corner serves hold checks. RCmax at -16.11% for type III goes unnamed.
     - serious
     - A max corner is optimistic when negative and a min corner when positive, nominal has no role, and the
       verdict picks the worst within each role.
     - ``ReportOptimistic.MaxRolePicksTheMostNegativeInBothOrders``,
       ``ReportOptimistic.MinRolePicksTheMostPositiveInBothOrders`` (Cmin type III at -23.06% is never picked),
       ``ReportOptimistic.NominalIsNeverPicked`` and ``ReportOptimistic.VerdictNamesThePickedCornersAndTypes``. The
       main job's report names RCmax, type III at -16.11%, and no min corner.
   * - R13
     - Row ``spef_nets`` is not among the accuracy rows of ``.ci/pending_accuracy.sh``, so a pending line
       ``wirco:spec:spef_nets`` lets the minimum-width type III SPEF of S2 end the sign-off OPEN with exit 0.
     - moderate
     - ``spef_nets`` and ``layer_rc_openroad`` are accuracy rows in the architecture and in the script.
     - ``tests/ci/pending_accuracy_test.sh``, whose cases ``wirco:spec:spef_nets``, ``wirco:spec:spef_*`` and
       ``*:spec:spef_nets`` must fail, as ``wirco:spec:layer_rc_openroad`` does.
   * - R14
     - Provenance written as absolute paths makes the committed sample findings report differ on every clone at
       another path, so its CI comparison fails on every landing, or the block is skipped and never checked.
     - serious
     - Project files are named relative to the root and kit files as ``$PDK_ROOT/...``, with the SHA-256 carrying
       identity, and the main job run from two clone paths gives the same bytes.
     - ``Provenance.SameBytesFromTwoClonePathsAndAfterBadInputs`` (the main job from this clone and from a clone of
       links at another path, ``calibration.json``, ``calibration.md``, ``findings.md`` and ``findings.json`` the
       same bytes, neither path written), and the diff of the sample findings report in ``.ci/run``
   * - R15
     - The tt section of the kit's combined library only includes other files. A kit update that edits
       ``parameters_fet_tt.spice`` changes every period while the recorded library path and hash stay the same.
     - moderate
     - The result records every file that the section includes, with its hash, from the list the engine already
       builds for its cache key.
     - ``SectionFiles.EditedIncludeOfACopiedKitSectionChangesItsHashOnly`` (one edited line of a copied
       ``parameters_fet_tt.spice`` changes its hash and no other), and
       ``Provenance.SameBytesFromTwoClonePathsAndAfterBadInputs``, which finds the kit file's ``sha256sum`` in
       ``calibration.json`` and ``layer_rc.tcl``
   * - R16
     - Grouped stand-in transients run at the smallest member step, but ``samples.csv`` would record each
       oscillator's own step, and no test reads the step. A period moves by about 0.0097% at 1.25 times its step,
       inside the 0.01% second-simulation bound, so a generator that used the largest step would pass every check.
     - moderate
     - ``samples.csv`` records the step of the ``tran`` that ran and the group, its comment lines name the ngspice
       release and the grouping rule, and the reader requires one step for the rows of one group of one sample. The
       replay requires each replayed period at its committed step and group.
     - ``StandinDeck.EachGroupRunsAtItsSmallestStepToItsLongestStop`` (each group's ``tran`` at the smallest
       member step and the longest member stop, with exactly its members enabled, saved and measured),
       ``StandinDeck.FailedGroupTranNamesEveryMember``, ``BatchPeriods.GroupWithoutPeriodsNamesEveryMember``,
       ``CalibSamples.OneGroupOfOneSampleRunsAtOneStep``, ``CalibSamples.WrittenFileReadsBackRowForRow`` and
       ``Replay.StepOrGroupOtherThanCommittedFails``
   * - R17
     - The benches of the written models trusted inputs that they did not read. In the trial, ``sta-check`` timed a
       SPEF without one stage net of type I at 9.72%, inside its 10% limit, and also timed a SPEF with a coupling capacitance
       and a Verilog with a swapped cell. ``direct-check`` played a layer missing from ``layer_rc.tcl`` back at the
       LEF's unscaled values.
     - serious
     - Both SPEF benches read each SPEF and Verilog through one reader and hold them to the cut ring, the ``sta``
       bench also reads OpenSTA's list of unannotated drivers, and both ``layer_rc.tcl`` benches read the file
       through one reader that requires every routing layer. Tool failures name the input being read.
     - ``DamagedModels.*`` (each a copy of one good output with one damage, and the good output through all four
       benches), ``CutVerilogCheck.*``, ``RingSpef.*`` and ``TechOpenroad.FileReaderHoldsEveryLayerOfTheLef``

Next release
------------

V6 to V8 and V11 came from a reading of the issues of the next release (the kit descriptor with the via stacks,
the repair of CI's time and of the run cache, the met2 and met3 oscillators and the calibration per layer). V6 and
V11 are answered in the tech LEF reader and the deck builder, and V11 also in the files that were made again once
the mcon landed. V7 and V8 are answered in the run cache, the benches, the build and the integration tests. The
other findings of that reading (V1 to V5, V9, V10 and V12 to V14) belong to the parts that stand under
``unbuilt:met2-met3-oscillators``, ``unbuilt:per-layer-calibration`` and ``unbuilt:sg13g2-flow`` in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V6
     - sky130's cut layer licon has no ``RESISTANCE``, so a stack or a ``set_layer_rc -via`` line for every cut
       layer fails on every run.
     - moderate
     - The tech LEF reader reads every cut layer and its ``RESISTANCE``, and a wire's stack runs from the kit's
       pin layer (li1 on sky130) up to the wire's layer with one cut per cut layer, so licon is never read for a
       stack. A cut layer of a stack without ``RESISTANCE`` is an error that names it.
     - ``TechLefVias.KitStacksFromLi1`` (met1 9.30 ohm, met2 13.80 ohm, met3 17.21 ohm, each against the LEF's
       cut resistances summed by hand), ``TechLef.KitCutLayersRead`` (licon read without a resistance),
       ``TechLefVias.CutWithoutResistanceFailsOnlyWhenStacked``, ``Oscillator.StackCutWithoutResistanceFails`` and
       ``TechLef.KitCutAfterMet1Fails``
   * - V7
     - The run cache keyed the deck text, which includes the oscillator netlist by the absolute path of the output
       folder. A calibration into ``build/wirco/recovery/outside`` after the main job found none of its 68 entries
       and swept all 20 corners cold, so the recovery bench and the ``sta`` bench's engine run gained nothing from
       the main job.
     - serious
     - Every included file enters the key by its SHA-256 and by its path within the output folder, the root or
       ``$PDK_ROOT``, and the deck's ``.include`` and ``.lib`` lines name their files the same way. The ``surface``,
       ``recovery`` and ``sta`` benches look their runs up in the main job's cache, which they never write, and
       store their own runs in their own folder. The look-up by scale factors takes the element values of the run
       it stands for, so the planted fault ``rc_exchanged`` now changes both and still runs its corners.
     - ``EngineCache.SecondFolderFindsTheFirstsEntryAndAByteChangeMisses`` (a copied cache and a read-only one
       both answer a second folder, and one changed byte of the netlist misses), ``KeyNames.*``,
       ``RunCache.ReadOnlyCacheLoadsAndNeverWrites``, ``RunCache.ReadOnlyCacheKeepsATornEntry``,
       ``EngineCache.LookUpRunsNothing``, ``Provenance.SameBytesFromTwoClonePathsAndAfterBadInputs`` (the main
       job's folder copied elsewhere reruns with no worker started and the same bytes) and
       ``RecoveryCommand.NominalStandinsRecoverBothPoints`` (20 of 20 corners a point from the main job's cache,
       whose entries keep their names and times). In the sign-off the main job's cache answered 20 of the 40 runs
       of ``surface``, 40 of 40 of ``recovery`` and 4 of 4 of ``sta``, and ``rc_exchanged`` still failed
       ``recovery_inside_r`` at 8.519302%.
   * - V8
     - met1 alone took 32.9 min on 2 cores (build about 14 min, tests 314 s, sign-off rows 484 s, faults 280 s),
       over the 30 min budget, and the met2 and met3 oscillators and their stand-ins would add about 3.5 and
       10 min, so sky130 alone would reach about 46 min.
     - serious
     - CI builds at -O2 without debug information, with the heavy headers precompiled per target and the tests'
       own sources at -O0. The integration cases that only read the main job's outputs read those of the ctest
       fixture ``main_job``, the cases that calibrate inputs of their own take its corners from its cache, and
       the four longest cases start first. The benches read the main job's cache (V7). The eight locked replay
       samples stay.
     - ``.ci/run`` on a clean clone pinned to 2 cores: 1713 s before the repair (e6e0e4e) and 1155 s after it
       (9f66775), with the build from 827 s to 423 s, the tests from 332 s to 197 s and the faults from 188 s to
       155 s. The spec rows stay near 340 s, bound by the replay. Each part is in ``doc/performance.md``.
   * - V11
     - The mcon moves type I by about 0.34%, but the committed nominal-device CSVs (held to the engine within
       0.01%), the direct bench's hand deck (within 1e-4) and the STA fixed-slew case (within 0.1%) held met1
       without it.
     - moderate
     - Each was made again with its own generator once the mcon landed: ``make standin``, ``make
       standin-nominal``, ``make study`` and ``make findings-sample``, the hand deck by hand with both mcon
       written in, and the fixed-slew case by its test with ``WIRCO_WRITE_FIXTURES=1``.
     - ``EngineVias.TypeOneAgainstAHandWrittenDeck`` (the engine against the hand deck within 0.01% at
       (1.20, 0.60)), ``DirectCheck.TypeOneAgainstAHandWrittenDeck``,
       ``StaRingPath.FixedSlewsOfTypeOneHoldToTheCommittedRun``,
       ``StaRingPath.FixedSlewsOfTypeOneWithoutMconHoldToTheReview`` (the same ring without the mcon still at
       the review's 297.46 ps and 309.37 ps, and slower with it), ``EngineVias.MconReadBackUnchangedAfterAnAlter``
       and the row ``standin_replay``

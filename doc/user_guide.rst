ixtrap user guide
=================

ixtrap measures the low-voltage MOS devices of the ihp-sg13g2 kit in ngspice as a transistor-array chip measures silicon. Sixteen devices, eight sizes of each polarity, share one gate force line and one drain force line per polarity. Each device has its own zero-volt sense source on the drain and its own voltage source in series with its gate, so a threshold shift can be planted on any one device. From the sweeps, ixtrap extracts threshold voltages by two methods and writes device tables that later steps look up.

Setting up
----------

You need ngspice 45, the ihp-sg13g2 kit under ``$PDK_ROOT``, ``signoff`` and Python 3.11 or later. In a clone, run::

    make run     # set up .venv and run the flow on configs/example.toml
    make test    # set up .venv, run pytest, then signoff on every signoff/*.toml

Every ngspice run starts in a folder of its own with a copy of the kit's ``.spiceinit``, ``PDK=ihp-sg13g2`` and one thread. The kit's ``.spiceinit`` loads its OSDI models from ``$PDK_ROOT/$PDK``, and ``$PDK`` may name another kit on your machine, so ixtrap always sets it. The nominal supply V_nom is read from ``nom_voltage`` in the header of the kit's typical standard-cell Liberty file (1.2 V in release 0.3.0). No other figure is taken from a shipped Liberty file.

The device step
---------------

The sizes follow the transistor-array chip of "A Versatile CMOS Transistor Array IC for the Statistical Characterization of Time-Zero Variability, RTN, BTI, and HCI" (Section IV and Table II), scaled to this kit: five widths at the minimum length and three more lengths at the widest width. As on that chip, the gate needs no sense path because its current is negligible, and every drain current is read at its own sense source.

One ngspice session per corner (tt, ss, ff, sf and fs, at 25 °C) loads ``cornerMOSlv.lib`` once and runs every sweep of the array deck, ``decks/device_array.cir``.

.. list-table:: Device sizes
   :header-rows: 1

   * - Size
     - W (um)
     - L (um)
   * - 1
     - 0.15
     - 0.13
   * - 2
     - 0.42
     - 0.13
   * - 3
     - 0.74
     - 0.13
   * - 4
     - 1.12
     - 0.13
   * - 5
     - 2.00
     - 0.13
   * - 6
     - 2.00
     - 0.26
   * - 7
     - 2.00
     - 1.00
   * - 8
     - 2.00
     - 2.00

.. list-table:: Sweeps
   :header-rows: 1

   * - Sweep
     - Swept
     - Step
     - Fixed
   * - Id-Vgs
     - abs(Vgs) from 0 to V_nom
     - 5 mV
     - abs(Vds) = 50 mV; up to 100 mV may be configured, and more is rejected
   * - Id-Vds
     - abs(Vds) from 0 to V_nom
     - 10 mV
     - abs(Vgs) = 0.1, 0.2, 0.4, 0.6, 0.8, 1.0 and 1.2 V; steps above V_nom are dropped with a note
   * - Table
     - abs(Vgs) and abs(Vds) from 0 to V_nom
     - Vgs 25 mV; Vds 2.5 mV up to 100 mV, 25 mV above
     -
   * - Playback
     - every midpoint of the table grid in both axes
     -
     -
   * - Planted shift
     - Id-Vgs again with every gate source at +50 mV, then at -50 mV
     - 5 mV
     -

The pMOS gate and drain lines follow the nMOS lines through voltage-controlled sources with a gain of -1, so a single sweep drives both polarities. A shift is a magnitude that raises abs(Vth) when positive. The internal gate of an nMOS sits below its terminal by the shift, and the internal gate of a pMOS sits above it.

Extraction
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Vth,cc
     - abs(Vgs) at which abs(Id) first reaches I_crit W/L (I_crit = 100 nA), interpolated linearly in log(abs(Id)) between the two bracketing points
   * - Vth,gm
     - abs(Vgs) at the gm maximum, less Id/gm there, less abs(Vds)/2. gm is the central difference of abs(Id), and its peak is refined by a parabola through the three points around the largest value
   * - SS
     - the least abs(Vgs) span of one decade of abs(Id), in mV per decade
   * - Ion
     - abs(Id) at abs(Vgs) = abs(Vds) = V_nom, from the table
   * - Ioff
     - abs(Id) at Vgs = 0 and abs(Vds) = V_nom, from the table

A curve that never reaches I_crit W/L, a curve with a non-finite value, a voltage axis that does not rise strictly, a gm maximum at the end of the sweep, and a missing or unreadable result file are errors that name the device and corner. No value is put in their place.

Tables
~~~~~~

A table holds abs(Id) of one device at one corner on the table grid. A lookup interpolates log(abs(Id)) along Vgs and abs(Id) linearly along Vds, and a point outside the table is an error. Along the Vds = 0 column, where the current is zero, the lookup is linear in both axes. The Vds axis is fine below 100 mV because near threshold Id follows 1 - exp(-Vds/Ut), and a 25 mV step there reads 13 % low in the first interval.

A table is written only when its playback agrees with ngspice at every midpoint of the grid within 5 % or 1 nA W/L, whichever is larger. A table that misses is left out of ``tables/``, listed in ``tables_left_out.csv`` with its worst point, and the step exits non-zero.

Outputs and units
-----------------

``make run`` writes one folder per corner under ``build/devices``. Currents and voltages are magnitudes, and the polarity stands beside them.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - vth.csv
     - polarity, size, w_um, l_um, vth_cc_V, vth_gm_V, ss_mV_dec, ion_A, ioff_A
   * - idvg.csv
     - polarity, size, vgs_V, vds_V, id_A
   * - idvd.csv
     - polarity, size, vgs_V, vds_V, id_A
   * - tables/DEVICE_CORNER.csv
     - rows abs(Vgs) in V, columns abs(Vds) in V, values abs(Id) in A
   * - playback.csv
     - table, worst_ratio (error as a share of its bound), the worst point, worst_error_pct, points
   * - shift_recovery.csv
     - polarity, size, planted_V, recovered and error by both methods in V
   * - delvto.csv
     - polarity, size, shift_V, distance_V (worst gate-voltage distance of the series-source curve from the delvto curve), Vth,cc of both

Configuration
-------------

Every quantity carries its unit in its key name, and a key without its unit is an error that names the file and the key. Keys that are left out take the values below.

.. list-table:: [kit] and [devices]
   :header-rows: 1

   * - Key
     - Default
     - Meaning
   * - kit.name
     - ihp-sg13g2
     - the kit under $PDK_ROOT
   * - kit.temp_C
     - 25
     - temperature of every run
   * - kit.corners
     - tt, ss, ff, sf, fs
     - process corners of cornerMOSlv.lib
   * - devices.i_crit_nA
     - 100
     - current criterion of Vth,cc, per W/L
   * - devices.idvg_vds_mV
     - 50
     - abs(Vds) of the Id-Vgs sweep, at most 100
   * - devices.idvg_step_mV
     - 5
     - Id-Vgs step
   * - devices.idvd_step_mV
     - 10
     - Id-Vds step
   * - devices.idvd_vgs_V
     - 0.1 to 1.2
     - gate steps of the Id-Vds family
   * - devices.table_vgs_step_mV
     - 25
     - table Vgs step
   * - devices.table_vds_fine_step_mV, table_vds_fine_to_mV, table_vds_step_mV
     - 2.5, 100, 25
     - table Vds steps
   * - devices.planted_shift_mV
     - 50
     - gate-source shift of the recovery and delvto checks
   * - run.workers
     - 0
     - worker processes; 0 gives one per core

Signing off
-----------

``signoff run signoff/devices.toml`` runs the device bench at each of the five corners and judges these rows. Only a last line of ``SIGNOFF PASS`` is signed off.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - table_playback
     - worst playback error at the grid midpoints, as a share of 5 % or 1 nA W/L
     - 1
   * - shift_nmos_cc, shift_nmos_gm, shift_pmos_cc, shift_pmos_gm
     - worst error of the recovered +50 mV and -50 mV shifts, every size
     - 0.5 mV
   * - series_delvto_vth
     - Vth,cc under the series source against the kit's PSP instance with the same delvto
     - 0.5 mV
   * - series_delvto_curve_nmos, series_delvto_curve_pmos
     - worst gate-voltage distance of the two Id-Vgs curves from 1 nA W/L up to V_nom
     - 0.5 mV

The table playback row is an accuracy gate and never stands on signoff/pending. The pMOS curve row misses at every corner (0.76 to 1.02 mV, worst near abs(Vgs) = V_nom), while the threshold voltages of the two agree within 0.27 mV. It stands on signoff/pending with that reason.

Steps not built yet
-------------------

The sampler, matched pairs, shifted netlists, paths, Monte Carlo, the fit, quantiles, Liberty and SDC views are listed in signoff/pending. The second review of the plan set these rules for them:

- The flip-flop's setup, hold, recovery, removal and pulse widths are characterised under each condition's sampled shifts, and a row checks one of each by direct simulation.
- Every shifted cell is checked at V_th,sup with a different non-zero shift on each transistor against the same cell built from PSP instances with delvto.
- The 2.5 % and 97.5 % rows fail when a distribution-free limit is infinite, and the sample counts are set so that both limits are finite.
- Derates come from samples of every arc at light and heavy load, and are judged on paths that they were not taken from.
- A path with any failed run at a supply and condition gets no tail quantile or derate, and stands on the list with its failure count.
- CI characterises every cell that its rows need, and signoff runs on the full study's outputs before a release.

ixtrap user guide
=================

ixtrap measures the low-voltage MOS devices of the ihp-sg13g2 kit in ngspice as a transistor-array chip measures silicon. Sixteen devices, eight sizes of each polarity, share one gate force line and one drain force line per polarity. Each device has its own zero-volt sense source on the drain and its own voltage source in series with its gate, so a threshold shift can be planted on any one device. From the sweeps, ixtrap extracts threshold voltages by two methods and writes device tables that later steps look up. A seeded sampler then draws time-zero and defect-centric time-dependent threshold shifts for any list of devices, fresh and after each age of a mission.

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

The variability model
---------------------

The sampler draws a threshold shift for every device of a sample. It follows the matched-pair reference ("Extraction of the Random Component of Time-Dependent Variability Using Matched Pairs", equations 1 to 3) and the generated-defect reference ("NBTI-Generated Defects in Nanoscaled Devices: Fast Characterization Methodology and Modeling", equation 1 and Table I). A_G is the gate area W L, times the multiplier, in um².

.. list-table::
   :header-rows: 1

   * - Term
     - Law
   * - time-zero shift
     - normal, mean 0, variance A_Vth²/A_G
   * - mean time-dependent shift
     - <dVth> = g0 (Vgov/1 V)^m (t_eff/1 s)^n, with Vgov = max(V_stress - abs(Vth,cc), 0) and t_eff = duty t
   * - single-trap shift
     - exponential with mean eta = B_eta/A_G
   * - trap count
     - Poisson with mean <dVth>/eta, so the variance of the time-dependent shift is 2 eta <dVth>

A shift is a magnitude that raises abs(Vth) when positive, for both polarities. The time-dependent part is never negative. The parameters are inputs. The example values are assumed and not measured on this kit, and every report says so.

Vgov takes abs(Vth,cc) of nMOS size 3 or pMOS size 4 at the corner, read from the device step's ``vth.csv``. These are the devices of sg13g2_nand2_1 and sg13g2_a21oi_1. Where V_stress lies below that threshold, Vgov is clipped to zero and the device gets no traps. Without the clip, (-0.004)^3.24 is NaN at a stress of 0.455 V.

Missions and conditions
~~~~~~~~~~~~~~~~~~~~~~~

A mission names its stress supply, its duty and its ages. Two missions come with the example configuration.

.. list-table::
   :header-rows: 1

   * - Mission
     - Stress supply
     - Use
   * - operating
     - the supply that is simulated
     - logic that runs near threshold all its life, and so barely ages
   * - nominal
     - V_nom of the kit
     - a part that runs at V_nom most of its life and drops to a low supply for a low-power mode

A mission may instead give a fixed stress supply in volts. A condition is fresh, or one age of one mission at one simulated supply, and its name is ``fresh`` or the mission and age, such as ``nominal_10y``. Every output of an aged condition names its mission and its stress supply in volts.

The sampler step lists three supplies. V_th,sup is the larger Vth,cc of nMOS size 3 and pMOS size 4 at tt, rounded half up to 1 mV. The Monte Carlo runs at V_th,sup and 1.5 V_th,sup, and V_nom is added for the timing views. In the device step of this release nMOS size 3 gives 456.486 mV at tt, so V_th,sup is 0.456 V (reports/sampler.md), where the architecture's planning figure of about 0.457 V had rounded 456.5 mV once more.

Seeding and nesting
~~~~~~~~~~~~~~~~~~~

Each sample has one numpy generator, seeded by the base seed, the population number and the sample number. It draws the devices of the sample as one vector in the sorted order of their instance paths, first the time-zero shifts and then the traps. The same seed therefore gives the same shifts on any number of workers, and the order in which you list the devices does not matter.

The traps of a device are drawn for every condition of the sample at once. The conditions are taken in rising trap mean, and each step draws the number of traps that arrive between two trap means (Poisson) and the sum of their amplitudes (Gamma, which is exactly the sum of that many exponential amplitudes). The traps of an earlier age are thus a subset of those of a later one, and a device never gets younger. The shifts depend on the set of conditions drawn together but not on their order, so you must draw a sample once for every condition that it is simulated under. The time-zero shifts do not depend on the conditions at all.

.. list-table:: Population numbers
   :header-rows: 1

   * - Population
     - Use
   * - 1
     - the sampler bench
   * - 2
     - the array devices of the sampler step

Outputs of the sampler step
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ixtrap sampler`` (and ``make run``) writes two tables to ``build/sampler``.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - law.csv
     - one row per supply, condition, polarity and size: supply_V, condition, mission, stress_supply, stress_V, duty, age_s, the polarity and size, vth_cc_V and vgov_V, mean_shift_mV, eta_mV, trap_mean, sigma_time_zero_mV, sigma_time_dependent_mV
   * - array_shifts.csv
     - one row per sample, device, supply and condition for the sixteen array devices: time_zero_mV, time_dependent_mV and their sum shift_mV, with the mission and stress supply

To read a shift, add time_zero_mV and time_dependent_mV, or take shift_mV. The time-zero part of a sample is the same in every row of that sample and device, and the time-dependent part of a later age is never smaller than that of an earlier one.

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

The variability tables have no defaults but for the counts of ``[sampler]``. A file either has all three of ``[variability.nmos]`` and ``[variability.pmos]``, ``[missions.NAME]`` and ``[sampler]``, or none of them, and the sampler refuses a file without them. A missing key, a key without its unit, a negative parameter, an unknown polarity and an unknown stress supply are errors that name the file and the table.

.. list-table:: [variability.nmos] and [variability.pmos]
   :header-rows: 1

   * - Key
     - Unit
     - Example
     - Meaning
   * - A_vth_mV_um
     - mV um
     - 3.9 (nMOS), 2.2 (pMOS)
     - time-zero mismatch, the kit's sg13g2_lv_*_delvto_mm; zero or more
   * - B_eta_mV_um2
     - mV um²
     - 0.0197
     - eta times A_G (eta = 3.125 mV on 0.07 um by 0.09 um in the generated-defect reference); positive
   * - g0_mV
     - mV
     - 3.31
     - prefactor of the mean shift; zero or more
   * - m
     -
     - 3.24
     - voltage exponent; positive
   * - n
     -
     - 0.2
     - time exponent; positive

.. list-table:: [missions.NAME]
   :header-rows: 1

   * - Key
     - Unit
     - Example
     - Meaning
   * - stress_supply
     -
     - "operating" or "nominal"
     - the supply simulated, or V_nom; give this or stress_supply_V
   * - stress_supply_V
     - V
     -
     - a fixed stress supply
   * - duty
     -
     - 0.5
     - share of the age under stress, in (0, 1]
   * - ages_s
     - s
     - 31557600, 315576000
     - ages, rising (1 and 10 years of 365.25 days)

.. list-table:: [sampler]
   :header-rows: 1

   * - Key
     - Default
     - Meaning
   * - seed
     - none
     - base seed of every generator
   * - bench_devices
     - 1000000
     - devices of each polarity in the sampler bench
   * - bench_trap_means
     - 0.5, 5, 50
     - trap means of the sampler bench
   * - array_samples
     - 100
     - samples of the array devices in array_shifts.csv

Signing off
-----------

``signoff run signoff/devices.toml`` runs the device bench at each of the five corners and the sampler bench once, and judges these rows. The sampler bench runs no simulation, so no corner bears on it. Only a last line of ``SIGNOFF PASS`` is signed off.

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
   * - eta_smallest_nmos, eta_smallest_pmos
     - eta of the 0.15 um by 0.13 um device of tests/cases/variability.toml, computed from the file before any simulation
     - 0.9999 to 1.0201 mV (the case's 1.01 mV within 1 %)
   * - sigma_smallest_nmos, sigma_smallest_pmos
     - time-zero sigma of the same device
     - 27.621 to 28.179 mV and 15.642 to 15.958 mV (the case's 27.9 and 15.8 mV within 1 %)
   * - sampler_variance_POLARITY_0p5, _5, _50
     - variance of the time-dependent shift of 10^6 devices at trap means 0.5, 5 and 50 against 2 eta <dVth>
     - 2 %

The literal rows hold numbers from the test case, not from the loader, so a unit slip in the loader is caught by value (the fault tests/faults/eta_in_volts.patch gives 1010 mV). The variance rows compare the sampler with its own parameters and would pass such a slip. With 10^6 devices the standard error of the variance is 0.37 % at a trap mean of 0.5 (sqrt((6/0.5 + 2)/10^6), computed), so a sampler whose eta is 3 % too large misses the 2 % bound, as tests/test_variability.py shows.

The table playback row is an accuracy gate and never stands on signoff/pending. The pMOS curve row misses at every corner (0.76 to 1.02 mV, worst near abs(Vgs) = V_nom), while the threshold voltages of the two agree within 0.27 mV. It stands on signoff/pending with that reason.

Steps not built yet
-------------------

Matched pairs, shifted netlists, paths, Monte Carlo, the fit, quantiles, Liberty and SDC views are listed in signoff/pending. The second review of the plan set these rules for them:

- The flip-flop's setup, hold, recovery, removal and pulse widths are characterised under each condition's sampled shifts, and a row checks one of each by direct simulation.
- Every shifted cell is checked at V_th,sup with a different non-zero shift on each transistor against the same cell built from PSP instances with delvto.
- The 2.5 % and 97.5 % rows fail when a distribution-free limit is infinite, and the sample counts are set so that both limits are finite.
- Derates come from samples of every arc at light and heavy load, and are judged on paths that they were not taken from.
- A path with any failed run at a supply and condition gets no tail quantile or derate, and stands on the list with its failure count.
- CI characterises every cell that its rows need, and signoff runs on the full study's outputs before a release.

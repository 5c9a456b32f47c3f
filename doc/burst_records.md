# Burst records

The burst bench (benches/burst.sp) runs the whole macro with its sequencer in
d_cosim: power-down, EN rising, wake-up to READY, 127 bits of PRBS7 from 40 ns
after READY, and EN falling with the data still running. The records below vary
that bench where the CI rows do not look. Data starts on the clock edge that
raises READY, EN comes back after only 20 ns of power-down, the FFE tap is at
full weight through the wake-up, and the stage holds a static one and a static
zero for microseconds. These runs sit outside CI and gate nothing.

## Benches

The decks share the macro, the host's clock and reset, the pins, the ring and
the transient with burst.sp through benches/burst_host.inc and
benches/burst_run.inc. Each deck sets its VL code, FFE weight, step ceiling, EN
and data.

| Bench | Deck | Change against burst.sp | Post mode | Corners | VL code |
|---|---|---|---|---|---|
| data_at_ready | benches/data_at_ready.sp | Data from 0.1 ns after the clock edge that raises READY, 40 ns earlier | burst_at_ready | tt, ss_cold, ff_hot | 0, 15 |
| wake_short_powerdown | benches/wake_short_powerdown.sp | EN low for 20 ns after the burst, then a second wake-up and burst | burst_second | tt, ss_cold, ff_hot | 0, 15 |
| ffe_wake | benches/ffe_wake.sp | EQP = EQN = 15 | burst_wake | tt, ss_cold, ff_hot | 15 |
| static_midnode | benches/static_midnode.sp | 3 us of static one, then 3 us of static zero, 1 ns step ceiling | static | ff_hot | 15 |

benches/runs/burst_records.toml includes signoff/medring.toml and adds a
stretch row for every figure that the specification limits, so `signoff sim`
prints each status without gating. `make burst_records` runs the four benches
in one signoff call, which keeps them on one set of leaf netlists, and prints
the tables below with python/medring/records.py. Each bench also has a make
target of its own name.

Stress, pad range and junction are measured as in the burst bench. Stress is the
largest |VGS|, |VDS| or |VGD| of M1 to M4 and of the keepers MKP and MKN from
1 ns on, and the settled figure leaves out 100 ps after each pad edge onset.
The specification holds the peak to 2.1 V and the settled figure to 1.98 V, the
pad to within 0 V and VDDH, and the junction to a reverse bias of at least 0 V.

- data_at_ready. The burst bench's wake figure needs 20 ns of data-free VL
  before the first data edge, so it is refused here by design. VL at READY
  against its mean over the burst is given in its place. The first data edge
  comes 0.8 to 1.0 ns after READY crosses half DVDD, so all 127 bits are
  counted.
- wake_short_powerdown. The data source is prbs7_gated in
  benches/stimulus.inc, whose register runs through the whole run. It holds DIN
  and DPOST low through the second wake-up, as through the first, and lets the
  data out 40.1 ns after the clock edge that raises the second READY. DPOST
  stays DIN one UI later across the gate. The second wake time has the
  definition of the first: EN rising to the later of READY and VL's last entry
  into 20 mV of its mean over the 20 ns before the first data edge. Stress, pad
  and junction cover the whole run.
- ffe_wake. The wake-up figures run from EN rising to the first data edge, and
  take in the pad's fall from VDDH to VL when DRV_EN rises with DIN low.
- static_midnode. The drift of YP and XN is their change from 100 ns into a
  phase to their mean over its last 20 ns. The stress at the end of a phase is
  the worst over its last 20 ns.

## Results

Every figure below is from the schematic, made by `make burst_records` on
2026-12-20 on the leaf schematics of commit 4ec1d95, before the drawn blocks
and the wider stack of commit 0bc935a; they have not been run again since. The tables are printed by
python/medring/records.py. Run is the wall time from deck to log of each
single-threaded ngspice run, with three runs of this target and other work on
the machine's eight cores. Circuit is a fingerprint of the leaf netlists that
the run simulated, and is the same for every run here.

### Data from READY

| Corner | Code | Bit errors | Peak stress (V) | Settled stress (V) | Pad margin (V) | Junction (V) | EN to READY (ns) | VL at READY from burst mean (mV) | Run (s) | Circuit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 2.074 | 2.074 | -0.0074 | -0.0041 | 77.5 | -1.8 | 232 | 54542253 |
| tt | 15 | 0 | 1.951 | 1.951 | -0.0038 | 0.6968 | 77.5 | -1.9 | 221 | 54542253 |
| ss_cold | 0 | 0 | 2.019 | 2.012 | -0.0512 | -0.0417 | 77.6 | -4.7 | 214 | 54542253 |
| ss_cold | 15 | 0 | 1.890 | 1.890 | -0.0052 | 0.6662 | 77.6 | -2.2 | 203 | 54542253 |
| ff_hot | 0 | 0 | 2.085 | 2.085 | -0.0050 | 0.0074 | 77.5 | 3.6 | 220 | 54542253 |
| ff_hot | 15 | 0 | 2.007 | 2.007 | -0.0056 | 0.6989 | 77.5 | 0.8 | 223 | 54542253 |

- No bit errors at any corner or code. The count starts at the first data
  edge, as in the burst bench, because the four bits before it are zeros like
  the idle level.
- VL at READY lies within 5 mV of its mean over the burst at every point, well
  inside the 20 mV band.
- The peak stress holds 2.1 V (2.085 V at ff_hot, code 0, M2 at a data edge
  near the end of the burst). The settled stress misses 1.98 V at code 0 at
  every corner and at ff_hot, code 15 (2.007 V, M3 at the pad's first fall
  after DRV_EN rises, 7 ns before the first data edge).
- The pad leaves its rails at every point (worst -51 mV at ss_cold, code 0), and
  the junction is forward-biased at tt and ss_cold, code 0 (worst -42 mV).

### Second wake-up after 20 ns of power-down

| Corner | Code | Second wake (ns) | VL at second EN from final (mV) | Second bit errors | First bit errors | Peak stress (V) | Settled stress (V) | Pad margin (V) | Junction (V) | Run (s) | Circuit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 78.3 | 6.0 | 0 | 0 | 2.074 | 2.074 | -0.0079 | -0.0048 | 483 | 54542253 |
| tt | 15 | 78.3 | 19.3 | 0 | 0 | 1.970 | 1.970 | -0.0038 | 0.6968 | 434 | 54542253 |
| ss_cold | 0 | 78.4 | 5.1 | 0 | 0 | 2.064 | 2.064 | -0.0797 | -0.0692 | 414 | 54542253 |
| ss_cold | 15 | 78.4 | 17.8 | 0 | 0 | 1.911 | 1.911 | -0.0052 | 0.6658 | 386 | 54542253 |
| ff_hot | 0 | 78.3 | 11.5 | 0 | 0 | 2.086 | 2.086 | -0.0050 | 0.0064 | 432 | 54542253 |
| ff_hot | 15 | 78.3 | 34.0 | 0 | 0 | 2.021 | 2.021 | -0.0057 | 0.7003 | 444 | 54542253 |

- The second wake-up takes 78.3 to 78.4 ns, within 100 ns. It is 0.8 ns longer
  than the first only because EN rises earlier in the clock period, so the
  sequencer needs no more clock edges.
- VL at the second EN rising is 5 to 34 mV above its final value (most at
  ff_hot, code 15), and is back inside its band before READY at every point.
- No bit errors in either burst.
- The peak stress holds 2.1 V. The settled stress misses 1.98 V at code 0 at
  every corner and at ff_hot, code 15 (2.021 V, M3 at the pad's fall after the
  second DRV_EN rising). The pad leaves its rails at every point (worst
  -80 mV) and the junction is forward-biased at tt and ss_cold, code 0 (worst
  -69 mV), as in data_at_ready.

### Wake-up with the FFE tap at full weight

| Corner | Code | Wake (ns) | Bit errors | Wake peak stress (V) | Wake settled stress (V) | Wake pad margin (V) | Wake junction (V) | Run settled stress (V) | Run (s) | Circuit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 77.5 | 0 | 1.911 | 1.911 | -0.0038 | 0.7567 | 1.943 | 193 | 54542253 |
| ss_cold | 15 | 77.6 | 0 | 1.849 | 1.849 | -0.0051 | 0.7538 | 1.885 | 181 | 54542253 |
| ff_hot | 15 | 77.4 | 0 | 1.968 | 1.968 | -0.0025 | 0.7626 | 1.991 | 198 | 54542253 |

- Wake-up within 77.6 ns and no bit errors at any corner.
- During the wake-up the peak and settled stress hold their limits, the
  settled figure by 12 mV at ff_hot (M3 at the pad's fall after DRV_EN rises).
  Over the whole run the settled stress misses 1.98 V at ff_hot (1.991 V).
- The pad overshoots VDDH by 2.5 to 5.1 mV at the start of that fall, which
  misses the pad range at every corner. The junction holds.

### Static one and static zero

| Corner | Code | Peak stress (V) | Settled stress (V) | Pad margin (V) | Junction (V) | Run (s) | Circuit |
|---|---|---|---|---|---|---|---|
| ff_hot | 15 | 2.007 | 2.007 | -0.0025 | 0.6893 | 1147 | 54542253 |

| Corner | Code | Phase | Length (us) | YP at end (V) | YP drift (uV) | XN at end (V) | XN drift (uV) | Settled stress (V) | Stress at end (V) | Pad margin (V) | Pad at end (V) | Junction at end (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 15 | one | 3.0 | 3.7800 | 12.88 | 1.8900 | 5.32 | 1.963 | 1.890 | -0.0009 | 3.780 | 3.780 |
| ff_hot | 15 | zero | 3.0 | 1.8901 | -0.03 | 0.7492 | 0.00 | 1.991 | 1.890 | -0.0006 | 0.749 | 0.749 |

- YP and XN drift by at most 13 uV over 2.9 us. At the end of both phases the
  worst device sees 1.890 V, which is DVDD, so the keepers hold both mid-nodes.
- The settled stress misses 1.98 V at two edges only: the first pad fall after
  DRV_EN rises (2.007 V, M3 at 92.6 ns) and the fall into the static zero
  (1.991 V, M3). The rise into the static one reaches 1.963 V (MKP).
- The pad overshoots its rail by under 1 mV at each static edge and by 2.5 mV at
  the fall after DRV_EN rises. The junction holds.
- The run took 1,147 s, against about 200 s for one burst at ff_hot.

## Step ceiling of the static bench

The host clock keeps running in READY, as it does in every bench, and its
edges force about 60 time points into each 4 ns period whatever the ceiling. We
raised the ceiling from 100 ps to 1 ns for static_midnode and checked the
change on a version with 0.3 us phases at ff_hot, code 15 (`signoff sim
benches/runs/burst_records.toml static_midnode --at tstatic=3e-7 --at
tmax=1e-9,1e-10`, 2026-12-20, on the schematic of commit 4ec1d95, the circuits
of the other runs on this page).

| Ceiling | Peak stress (V) | Settled stress, static one (V) | Pad margin (V) | Junction (V) | YP drift, one (uV) | Run (s) |
|---|---|---|---|---|---|---|
| 1 ns | 2.0181 | 1.9633 | -0.00253 | 0.6892 | 1.661 | 187 |
| 100 ps | 2.0182 | 1.9663 | -0.00253 | 0.6894 | 1.662 | 441 |

The larger ceiling reads at most 3 mV less stress, at the rising edge into the
static one, and gives the same drift. By the same ratio the full run would take
about 45 minutes with 100 ps.

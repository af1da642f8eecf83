# dulsar

dulsar is a hard macro on SKY130: one rolling-shutter column of a monolithic
pixel sensor for a vertex detector. It converts a pixel's collected charge
to 4 bits at 100 e- per LSB (full scale 1600 e-) and works from 1.62 to
1.98 V and from -40 to 85 C. A production trim sets its conversion gain, and
the macro ships with the tester procedure that chooses that trim
(`dulsar/tester.py`).

```
 VINJ ─┤Cinj├─┐              pixel                COL         S/H              VSH     comparator
              DIODE ─ M1 ─ OUT ─┤Cclamp├─ CLN ─SEL─┬─ Cs=2C ─┤ OTA ├──┬─ Cin ─┐
       10 fF ─┘   └─ RST (feedback) ─┘    CLAMP     │  Cf=C            │        ├ A1 ┤C1├ A2 ┤C2├ latch ─ CMP
                                                    DAC: VZ ─ 16 Ru ─ trim ─ VFS ─ tap tree ─ Cin ─┘
  SAR logic (SystemVerilog, d_cosim) ─ phases, CODE[3:0], TRIM[3:0] ─ kit buffers ─ switches ─ DOUT[3:0]
```

The column is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
pfet_01v8_lvt, cap_mim_m3_1 and res_high_po, one block a file in `blocks/`.
The comparator's core is drawn by a gdstk script (`layout/comparator_core.py`)
with the kit's device generators in Magic, checked by Magic and netgen, and
simulated from its extracted netlist in every bench of the column. The SAR
logic (`rtl/sar.sv`) is co-simulated in ngspice through d_cosim with
Verilator. The comparator stores the offset of each preamplifier stage on its
coupling capacitors (output offset storage). The datasheet is
`doc/datasheet.rst`.

## Results

The table gives the specification's rows and the main own rows, each at its
worst corner, from one run of `signoff run signoff/dulsar.toml` on this
revision. The comparator core is extracted from its layout (capacitance
only) and the other blocks are schematics with estimated wire loads. No
figure comes from a model. The datasheet gives every corner.

| Row | Limit | Result | Corner |
|---|---|---|---|
| Sixteen code-centre charges, trim 8 (convert) | 0 wrong | 0 wrong | typical |
| Sixteen code-centre charges after the tester's trim (trimmed) | 0 wrong | 0 wrong | all three |
| DNL from the tap voltages (ladder) | 0.5 LSB | 7e-6 LSB | fast_hot |
| Gain after trim, referred to the injected charge (trimmed) | 95 to 105 e-/LSB | 99.1 to 102.2 e-/LSB | slow_cold, fast_hot |
| Residual comparator offset, 40 samples, extracted core (offset) | 2 mV sigma | 0.36 mV | fast_hot |
| Decision on 6 mV from the code edge, extracted core (resolve) | 50 ns | 40.0 ns | slow_cold |
| S/H OTA phase margin, comparator as load (sh_loop) | 55 deg | 68.4 deg | fast_hot |
| Column power at 10 MHz (convert) | 200 uW | 95.4 uW | typical |
| Pixel reset loop phase margin (pixel_loop) | 55 deg | 68.2 deg | slow_cold |
| LSB at the comparator (convert) | at least 20 mV | 23.1 mV | typical |
| Gain before trim, trim 8 (trimmed) | printed | 99.1 to 105.7 e-/LSB | slow_cold, fast_hot |
| ENC estimated from .noise (noise, stretch) | 30 e- | 29.4 e- | fast_hot |
| First transition after the trim (trimmed, own row) | 90 to 110 e- | 94.2 to 102.5 e- | fast_hot, typical |
| Charges 30 e- either side of every transition (trimmed, own row) | 0 wrong | 0 wrong | all three |
| DIODE's drift over a 25.6 us frame (dark, own row) | 10 e- | 9.1 e- | fast_hot |

The drawn core passes `signoff run signoff/comparator.toml` (zero DRC errors
in KLayout and Magic, an LVS match in netgen, preamplifier gain of 44 to 91),
and `signoff/comparator_schematic.toml` holds the stored-offset rows on the
core's schematic. Two planted faults are caught: the stage-1 clamps held on
(resolve) and a dropped via on a storage capacitor (LVS).

The model of gain error and yield, the SAR logic's own bench, reset test and
flow, and the planted faults that belong to them are not built yet. They, the
specification's requirement that the residual offset come from switch
injection alone (the drawn latch's offset over the gain dominates it), and two rows
missed beyond the three corners stand in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Magic,
netgen and KLayout, Python 3 with pytest, numpy and gdstk, GNU make, the
sky130A kit under `PDK_ROOT`, and
`signoff`, the sign-off command that judges the benches against the
specification's limits (`signoff help`). Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Use

Convert sixteen charges at the typical corner and print their codes:

    make demo

Run the tests and the sign-off:

    make test

`make layout` draws the comparator core into `build/layout/`, and
`make layout-png` renders its picture for the datasheet. `make tables`
regenerates the sizing tables in `tables/` from ngspice. Two longer records
stay outside CI: `make sweep` converts 0 to 1600 e- in 10 e- steps at each
corner, and `make crossings` runs each block's shortest bench beyond the
three corners. Both write their tables into `doc/`.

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
cap_mim_m3_1 and res_high_po, one block a file in `blocks/`. The SAR logic
(`rtl/sar.sv`) is co-simulated in ngspice through d_cosim with Verilator. The
comparator stores the offset of each preamplifier stage on its coupling
capacitors (output offset storage). The datasheet is `doc/datasheet.rst`.

## Results

The table gives the specification's rows on the schematic netlists, each at
its worst corner, from one run of `signoff run signoff/dulsar.toml` (no layout
is drawn yet, and no figure comes from a model). The datasheet gives every
corner.

| Row | Limit | Result | Corner |
|---|---|---|---|
| Sixteen code-centre charges, trim 8 (convert) | 0 wrong | 0 wrong | typical |
| Sixteen code-centre charges after the tester's trim (trimmed) | 0 wrong | 0 wrong | all three |
| DNL from the tap voltages (ladder) | 0.5 LSB | 7e-6 LSB | fast_hot |
| Gain after trim, referred to the injected charge (trimmed) | 95 to 105 e-/LSB | 97.6 to 100.2 e-/LSB | fast_hot, typical |
| Residual comparator offset, 40 samples (offset) | 2 mV sigma | 0.25 mV | fast_hot |
| Decision on 6 mV after an opposite decision (resolve) | 50 ns | 0.46 ns | slow_cold |
| S/H OTA phase margin, comparator as load (sh_loop) | 55 deg | 67.0 deg | fast_hot |
| Column power at 10 MHz (convert) | 200 uW | 94.4 uW | typical |
| Pixel reset loop phase margin (pixel_loop) | 55 deg | 88.2 deg | fast_hot |
| LSB at the comparator (convert) | at least 20 mV | 23.4 mV | typical |
| Gain before trim, trim 8 (trimmed) | printed | 93.5 to 104.5 e-/LSB | slow_cold, fast_hot |
| ENC estimated from .noise (noise, stretch) | 30 e- | 46.2 e-, missed | typical |

The model of gain error and yield, the SAR logic's own bench, reset test and
flow, the comparator's layout and the planted faults are not built yet. They
and two of the project's own rows (zero-charge offset at fast_hot, image lag
at slow_cold) stand in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Python 3
with pytest and numpy, GNU make, the sky130A kit under `PDK_ROOT`, and
`signoff`, the sign-off command that judges the benches against the
specification's limits (`signoff help`). Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Use

Convert sixteen charges at the typical corner and print their codes:

    make demo

Run the tests and the sign-off:

    make test

`make tables` regenerates the sizing tables in `tables/` from ngspice.

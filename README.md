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

RESULTS_TABLE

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

# Doolatch

Doolatch is a 256-bit current-mode SRAM macro for IHP SG13G2, meant as a low-energy scratchpad in a microcontroller's always-on domain. It holds 64 words of 4 bits in a 16 by 16 array with a 4:1 column mux, and its main figure is the read energy per access at 1.2 V. Bitlines rest at ground and the cell's PMOS act as drivers, a separated flip-flop current-mode sense amplifier reads, and a current-mode write driver writes with a small lift of one data line. Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, and a SystemVerilog sequencer turns the clock into the access phases. The datasheet is in `doc/datasheet.md`.

```
            A[5:2]                 A[1:0], D[3:0], WEN, CEN, RST_N
              |                              |
 CLK ---> +----------------- doolatch_sequencer (VDDD) ---------------+--> BUSY
          | ROW[3:0] WLEN     EQ[3:0] CSEL[3:0] WE SAE DATA[3:0]      |
          +----+------------------------------+-----------------------+
               |                              |
       +-------v------+  WL[15:0]  +----------v----------------------------+
       | rowdec       |----------->| array 16 x 16, bitcell = 2 halfcells  |
       +--------------+            +---+-----------+-----------+-------+---+
                                       | BL/BLB 0-3| 4-7       | 8-11  | 12-15
                                    +--v--+     +--v--+     +--v--+ +--v--+
                                    | dp0 |     | dp1 |     | dp2 | | dp3 |   datapath slice:
                                    +--+--+     +--+--+     +--+--+ +--+--+   colmux, sense, write
                                       Q0          Q1          Q2      Q3
```

## Results

RESULTS

## Use

Two commands do all set-up on a fresh machine (Debian packages, the Python environment in `.venv`, the sequencer netlist and its co-simulation build). The first runs the main job, the whole-macro pattern at the typical corner, and prints its figures. The second runs the tests: the unit tests, the sequencer self-check, and the whole sign-off, after which it prints `signoff/pending`.

```
make pattern
make check
```

The sign-off is the `signoff` command, which this project needs on the machine and does not ship. `make check` runs `signoff run signoff/doolatch.toml`. The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its figure and every part not built yet.

The flow uses ngspice with the kit's compiled models, Icarus Verilog (including ngspice's `d_cosim` bridge to it), Yosys, and Python with numpy and pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block; `doolatch_array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the sequencer, its synthesis makefile and its self-check |
| `benches/` | the ngspice testbenches; `benches/stimulus/` is typed out by the scripts in `scripts/` |
| `doolatch/` | measurement code, the post scripts of the testbenches, the pattern and read-path commands |
| `sizing/` | sizing sweeps and the tables they write |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table and notes on design failures |
| `tests/` | unit tests of the measurement code, their inputs, and the planted fault |

# rtl: Urtide's control logic

| File | What it is |
|---|---|
| `pll_ctrl.sv` | Synthesisable SystemVerilog of the logic (first cut): register block, lock detector. The band search, sequencer, standby and frequency detector are not built yet: `hold` and `search_fail` are 0, and their ports are already there. The header has the register map and the lock detector's timing. |
| `pll_ctrl_cosim.sv` | Wrapper for ngspice's `d_cosim`, for simulation only. It has one input vector, `din[2:0] = {clk_ref, fb, rst}`, and one output vector, `dout[17:0] = {band[4:0], icp[3:0], s[2:0], hold, en_cp, en_ring, en_div, locked, search_fail}`. Presets are set at compile time: `-DBAND=0..31`, `-DNDIV=8..12`. There is also the option `-DOP_PRESET`, described below. |

Its tests: `tests/test_rtl.py` runs the Icarus bench `tests/cases/pll_ctrl_tb.sv` and the
co-simulation deck `benches/cosim_smoke.sp`.

## Register map (clk_ref domain)

| addr | name | bits |
|---|---|---|
| 0 | control | 0 en_cp, 1 en_ring, 2 en_div (read/write); 3 reserved for the search start (written value ignored, reads 0); 7:4 read 0 |
| 1 | band | 4:0 band (read/write); 7:5 ignored, read 0 |
| 2 | ndiv | N. A write outside 8..12 is clamped: 0..7 gives 8, 13..255 gives 12. icp = N, s = N - 8 |
| 3 | status | read only: 0 locked, 1 search_fail, 2 reads 0, 7:3 band |

The reset values are the parameters `BAND_RESET` (16), `NDIV_RESET` (12, clamped the same way) and
`EN_RESET` (3'b111). `rst_n` resets every flop asynchronously. The logic runs two clk_ref rising
edges after `rst_n` rises.

## Lock detector

A 6-bit Gray counter runs on fb. It is sampled through two flops in the clk_ref domain and
differenced once per window of 16 clk_ref cycles. A window passes when its count is 15..17 and
its count plus the count of the window before is 31..33. The pair test is what rejects fb at
15/16 or 17/16 of clk_ref: each such window counts 15 or 17, so two of them count 30 or 34.

- `locked` rises at the end of the second passing window in a row. From `rst_n` rising, that is
  the 50th clk_ref rising edge: 2 edges of synchroniser, a baseline window, then two windows.
  When fb returns, it rises 32 to 48 edges later.
- `locked` falls at the end of the first window that fails. If fb stops, that is within 2
  windows (15 edges in the bench). A jump to 15/16 or 17/16 drops it after 32 edges.
- A frequency that passes through the accepted band can make `locked` pulse for one window.
  That happens, for example, on a jump from 15/16 straight to 17/16.

## Build

Icarus 13.0, the `iverilog` on PATH. ngspice's 13.0 runtime refuses a vvp file made by an
older Icarus.

    mkdir -p build/rtl
    iverilog -g2012 -DBAND=13 -DNDIV=12 -o build/rtl/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
    iverilog -g2012 -o build/rtl/pll_ctrl_tb.vvp tests/cases/pll_ctrl_tb.sv rtl/pll_ctrl.sv && vvp -n build/rtl/pll_ctrl_tb.vvp

The bench prints `failures = N`, `cases = N` and `unknown_outputs = N`. If anything failed, it
exits with code 1.

Verilator 5.046 through ngspice's `vlnggen`. vlnggen names its library after the first `*.v`
argument. Given only `.sv` files it writes a hidden `.so`, so copy the wrapper to a `.v` name
first:

    cd build/rtl && cp ../../rtl/pll_ctrl_cosim.sv pll_ctrl_cosim.v
    ngspice vlnggen -- --timing -DBAND=13 -DNDIV=12 --top-module pll_ctrl_cosim pll_ctrl_cosim.v ../../rtl/pll_ctrl.sv

This writes `pll_ctrl_cosim.so`. `--timing` is needed for the wrapper's power-on delays.

## In a deck

    ain [ref fb rst] [ref_d fb_d rst_d] to_logic
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    actrl [ref_d fb_d rst_d]
    + [band4_d band3_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d s2_d s1_d s0_d
    +  hold_d en_cp_d en_ring_d en_div_d locked_d search_fail_d] pll_ctrl_cosim
    .model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p
    aout [band4_d ... search_fail_d] [band4 ... search_fail] from_logic
    .model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

For Verilator, use `simulation="./pll_ctrl_cosim.so"` and no `sim_args`.

- ngspice resolves the vvp (or `.so`) path against its working folder, not the deck's folder.
  Run the deck from the folder that holds the file (e.g. `build/rtl`).
- If the file is missing, ngspice can hang at the start of the transient. A deck should check
  for the file first, as `benches/cosim_smoke.sp` does with `fopen`.
- In the deck, the first node of a vector is the vector's most significant bit.
- The adc_bridge uses one threshold (`in_low = in_high`), so an edge never passes through U.
  Passing through U would give Verilog two rising edges.
- Keep `delay` larger than ngspice's first time step. With `delay=1p`, d_cosim warned of an
  "impossible delay".

## Operating point

At the operating point, d_cosim drives every output to 0. The Verilog values reach ngspice
only from the first time step: about 60 ps in `benches/cosim_smoke.sp`.

To start from the preset codes at the operating point, compile with `-DOP_PRESET`. In the
d_cosim output list, write `~node` for exactly the bits whose preset is 1: the band bits of
BAND, the icp bits of N, the s bits of N - 8, and en_cp, en_ring, en_div. For BAND=13, NDIV=12
that is `~band3_d ~band2_d ~band0_d ~icp3_d ~icp2_d ~s2_d ~en_cp_d ~en_ring_d ~en_div_d`. The
operating point then has the codes, and no output moves at the start. A `~` that is missing or
extra inverts that bit.

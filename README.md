# ledtrip

ledtrip is a clocked droop monitor for the 1.2 V core rail of an accelerator die, in IHP SG13G2
with sg13_lv MOS devices. It runs from the rail that it watches, compares a tap of an rhigh ladder
with a 0.3 V reference once per cycle of a 50 MHz clock, and raises `flag` within two cycles of the
rail falling below one of eight thresholds, 1.000 V + c x 21.43 mV for code c = 0 to 7. It must keep
flagging down to 0.9 V, so it is specified from 0.9 V to 1.32 V and from -20 C to 110 C. A test mode
steps the code with the rail held and returns the first code that trips.

The comparator is a PMOS-input StrongARM latch whose tail is deliberately narrow. While the pair
integrates, the narrow tail limits its current, so the common source settles well below vdd and the
pair runs at a high gm/ID. The gain that the pair integrates before the cross-coupled devices take
over divides their own mismatch, which is what holds the trip error within its budget at a supply
current of a few microamperes.

## Block diagram

```
 vdd (rail) --+------------------------------------------------------------------+
              |  ladder          tapmux                 latch            capture |
           +--+---+ t0..t7  +-----------------+  tap +--------------+ outp +-----+----+  flag
           | main |========>| 8 TG one-hot    |----->| inn  PMOS-in |----->| NAND SR  |--+--> flag
           | 300k | r0..r7  | replica 8 TG    |  ref | inp StrongARM|----->| latch +  |  |
           | repl.|========>| same code       |----->| narrow tail  | outn | driver   |  |
           +--+---+         +--------^--------+      +------^-------+      +----------+  |
   vref ------+ (replica ends)       | en[7:0]              | clk                        |
                           +---------+----------------------+----------------------+     |
 sel[2:0], test_en, rst_n ->| ledtrip_ctrl (SystemVerilog on kit standard cells)   |<----+
 clk ---------------------->| select, decode, test sequencer behind a clock gate   |--> code[2:0], done, hit
                            +------------------------------------------------------+
```

| port | direction | function |
|---|---|---|
| vdd, vss | supply | monitored rail and ground; the logic runs from vdd too |
| vref | input | 0.3 V reference, no DC load |
| clk | input | 50 MHz, rail swing; high resets the latch, the falling edge starts a decision |
| sel[2:0] | input | threshold code in normal mode |
| test_en, rst_n | input | test mode, and the logic's asynchronous reset (active low) |
| flag | output | high while the last decision saw the rail below the threshold |
| code[2:0], done, hit | output | test result while test_en is high |

## Results

RESULTS_TABLE

## Set-up and run

The project needs the tools of this machine image on PATH (ngspice, Yosys, Icarus Verilog) with the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`.

Install the packages and run the whole check, as CI does:

    bash .ci/run

Run the tests and `signoff run` on every configuration in `signoff/`:

    make test

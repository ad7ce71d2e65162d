# Tile control

tile_control drives the four channels of a tile. It holds four element_control instances, unchanged, as the shadow registers of the channels, and a working register for each channel that drives the kit cells. The shadow of channel c is strapped to the address {tile_id, c}, so a tile occupies four consecutive addresses and tile_id selects which four.

## Writes and updates

A write is taken on a rising clock edge with strobe high. With broadcast low, the word on data ({enable, phase[1:0]}) loads the shadow whose address equals addr. With broadcast high, every instance is shown its own channel number in place of addr[1:0], while addr[3:2] is passed on as written. All four shadows of the tile load when addr[3:2] equals tile_id, and nothing loads when it does not. addr[1:0] is ignored in a broadcast.

A rising edge with update high copies every shadow into its working register, so all four channels change state on that edge. The outputs come straight from the working flops, so the delay to the analog inputs is clock-to-output plus one kit cell, as in the element. An update and a write on the same edge give the working register the shadow's old contents, because both registers are clocked together. With update held high, a write therefore reaches its channel one clock later than in the element alone.

| Register | Bits | Loaded on a rising edge with | Reset value |
|---|---|---|---|
| Shadow of channel c (element_control) | phase[1:0], enable | strobe, and addr equal to {tile_id, c}, or broadcast and addr[3:2] equal to tile_id | 0 |
| Working register of channel c | phase[1:0], enable | update | 0 |
| Reset synchroniser | 2 | every edge while rst_n is high | 0 |

## Reset

rst_n clears the shadows and the working registers at once, without a clock. It is released on the second rising edge after rst_n goes high, by the same two-stage synchroniser in each instance and in tile_control, so both registers leave reset on the same edge. The first write is taken on the third edge. Every channel starts disabled (enable low, so enable_n high) and stays so until a write and an update reach it.

## Writes that load nothing

| Write | Result |
|---|---|
| strobe low, with or without broadcast | nothing loads |
| addr[3:2] not equal to tile_id, with or without broadcast | nothing loads in this tile |
| any write while rst_n is low or in the two edges after its release | nothing loads |
| update with no write since the last update | the outputs keep their state |
| two writes to one channel before an update | the later word is the one applied |

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | 50 MHz control clock |
| rst_n | 1 | in | asynchronous reset, active low |
| strobe | 1 | in | write request, synchronous to clk |
| addr | 4 | in | target channel, {tile, channel} |
| data | 3 | in | {enable, phase[1:0]} |
| tile_id | 2 | in | strap, addr[3:2] of this tile's channels |
| broadcast | 1 | in | the write loads every channel of the tile |
| update | 1 | in | the working registers take their shadows on this edge |
| phase0 .. phase3 | 2 each | out | bit 0 is sel_q, bit 1 is invert |
| enable0 .. enable3 | 1 each | out | bias enable, inverted by a kit cell into enable_n |

## Co-simulation

tile_control_cosim gives the block one 14-bit input vector and one 12-bit output vector, because vlnggen reorders ports. d_cosim puts its first digital node on the most significant bit, so the vectors read in the order of the nodes below. `make tile_cosim` builds build/tile_cosim/tile_control_cosim.so in its own folder, because the element's target deletes build/cosim.

| Vector | Bits, most significant first |
|---|---|
| Input | clk rst_n strobe addr3 addr2 addr1 addr0 data2 data1 data0 tile_id1 tile_id0 broadcast update |
| Output | invert0 sel_q0 enable0 invert1 sel_q1 enable1 invert2 sel_q2 enable2 invert3 sel_q3 enable3 |

benches/harness/tile_logic.inc holds the adc bridges, the d_cosim instance (delay tcq_ns), the dac bridges and, for each channel c, sg13g2_buf_2 cells on sel_q<c> and invert<c> and an sg13g2_inv_2 on enable_n<c>, all from vddd. The bench drives the clock and the words and straps tile_id1 and tile_id0.

Plain ngspice does not expand $ROOT in the d_cosim simulation string. When the library is not found, d_cosim reports it in the log, ngspice still runs to the end and exits with status 0, and every output stays at its initial level. A bench must therefore check that its outputs move, and treat the load message as a failure.

## Verification so far

The self-checking bench, the reset test and the flow of the tile control are still to come. The first checks below were run outside the repository's tests.

| Check | Result |
|---|---|
| verilator 5.046 --lint-only -Wall | tile_control and tile_control_cosim are clean. Four SYNCASYNCNET warnings remain, one from each element_control instance, whose reset_sync vector is both the synchroniser and the register's reset. element_control alone gives the same warning. |
| yosys 0.69, read_slang and synth -top tile_control | no latch, no error. 24 flops with enable (12 shadow, 12 working), 2 synchroniser flops after the five identical synchronisers were merged, 15 gates |
| Testbench, Verilator 5.046 and Icarus 13.0, fixed seed | 40031 checks, 0 failures in each simulator: directed cases for reset, single writes, update, broadcast, the writes that load nothing and update held high, then 20000 random cycles with reset pulses against a reference model |
| The same testbench on altered copies of tile_control | caught broadcast to any tile, broadcast without strobe, outputs without update, working registers without reset and swapped channel ids. Releasing the working registers one edge early is not visible, because the shadows are still zero then |
| ngspice at tt (vddd 1.2 V, tcq_ns 0.25), kit cells with 20 fF loads | 62 checks, 0 failures: every output at its expected rail through each settled interval, and only on the update edges |

In Icarus, rst_n must start unknown and fall at time zero. Started at zero, it gives the flops no falling edge, and they stay unknown until the first clock edge.

In the ngspice run, every output crossed half of vddd 321 to 366 ps after the clock did. The enable_n outputs, which pass one inverter, switched at 321 ps, and the buffered sel_q and invert outputs, which pass two stages, at 363 to 366 ps, so the outputs that change on one update edge moved within 45 ps of each other. A write to channel 3 at 165 ns with update held high reached the channel at 185 ns.

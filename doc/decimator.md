# Sinc3 decimator

The decimator turns Maydel's bitstream into 1 MS/s words. It is a third-order Hogenauer (CIC) filter that decimates by 32 with a differential delay of 1. Three integrators run at the 32 MHz clock, and three combs run once every 32 clocks. The RTL is rtl/sinc3_decimator.sv, in synthesisable SystemVerilog.

Every integrator, comb and output register is 17 bits wide and wraps around in two's complement. A +1 and -1 input takes two bits, and the gain 32^3 = 32768 adds fifteen. The integrators overflow in normal operation, and the combs still recover the exact output, because it always lies within the 17-bit range.

## Ports

| port | direction | width | use |
|---|---|---|---|
| clk | input | 1 | the modulator's CLK, 32 MHz; every register samples on the rising edge |
| rst_n | input | 1 | active-low reset, asserted asynchronously, released at any phase of the clock |
| bitstream | input | 1 | the modulator's DOUT, 1 taken as +1 and 0 as -1 |
| data | output | 17 | filtered word, two's complement, held between strobes |
| valid | output | 1 | high for one clock when data takes a new word, once every 32 clocks |

## Output format

Each word is the sum of 94 consecutive input samples weighted by the sinc3 impulse response, whose weights add up to 32768. A word therefore reads 32768 times the mean of the +1 and -1 bitstream over the filter's window, from -32768 for all zeros to +32768 for all ones. Note that +32768 needs the seventeenth bit, so you must read data as a signed 17-bit number. A -6 dBFS input sine gives words of about 16384 peak.

## Timing and latency

The input is sampled by the first integrator on the rising edge. DOUT changes 15.95 to 16.91 ns after the previous rising edge at the modulator's CLK pin, over the five corners and 49.2 to 50.8% duty, so it has settled at least 14.3 ns before it is sampled. With a 400 ps CLK edge at ss_hot it changes up to 16.97 ns after the edge. These are the dout_pin_ns figures of dac_timing on commit bb9ff64, timed at VDDD/2 with 10 fF on DOUT.

The clock edge that raises valid also loads data. The newest input sample in that word was taken three rising edges earlier, one edge for each pipelined integrator after the first and one for the output register. Counted from the input, the filter's own group delay adds 46.5 samples, so a step at the input reaches half its height in data about 49.5 clocks (1.55 us) later.

While rst_n is low, every register, data and valid are held at zero. Reset is asserted as soon as rst_n falls, and released through two flip-flops on the clock, so every register leaves reset on the second rising edge after rst_n rises, whatever its phase. The phase counter starts there, and valid is first raised on the 32nd rising edge after it. The filter's memory starts at zero, which reads as an input history of zeros, so the first three words after a reset are partial sums and the fourth is the first complete one.

## Verification

Both benches run in Icarus Verilog (iverilog -g2012) from `make decimator`, or as the command bench decimator_bench in signoff/maydel.toml.

The testbench benches/sinc3_decimator_tb.sv drives the bitstream 16 ns after each rising edge and compares every strobed word with a reference model in the bench. The model keeps the input since the last reset and convolves it with the sinc3 impulse response, which it counts as the number of ways to split each tap index into three terms from 0 to 31. A word that differs, and a strobe that is missing or extra, each count as one failure. The stimuli are a reset before each one, then all ones, all zeros, alternating bits, 20000 random bits, a second-order modulator's stream of a -6 dBFS sine, and a random stream with reset asserted for two clocks in the middle. All ones, all zeros and alternating bits must also end on +32768, -32768 and 0.

The reset test benches/sinc3_decimator_reset_tb.sv starts with rst_n, the bitstream and every register unknown and the clock running. It asserts reset mid-cycle while the bitstream is still unknown, releases it, and later resets again while the bitstream goes unknown. It then releases rst_n at each of 32 phases of the clock, a 32nd of the period apart, from exactly on a rising edge on. From the first clock edge in reset to the end, it counts every bit of data and valid that is X or Z, 1 ps after each rising and falling edge.

The planted fault tests/faults/integrator_one_bit_narrow.patch makes the registers 16 bits wide. The all-ones stimulus then wraps to -32768, and the testbench prints 14 failures, so it is caught.

## Physical implementation

benches/decimator_flow.py runs the stock OpenROAD flow scripts (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) on sky130hd with SYNTH_ARGS = -noabc (Yosys's generic synthesis skips its own abc pass, and the flow's abc maps to cells), 40% core utilization, and a hold margin of 0.1 ns. The flow repairs timing at two corners, CORNERS = slow fast, with the kit's sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 Liberty files. They cover the modulator's range of 1.71 to 1.89 V and -40 to 85 C, with margin in supply at both ends and in temperature at the hot end.

The constraints in flow/constraint.sdc are listed below.

| constraint | value |
|---|---|
| clock period | 31.25 ns |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| bitstream input delay | 15.4 ns min, 17.5 ns max, DOUT's edges from the CLK pin with 0.5 ns of margin for the wiring and the clock skew between the blocks, rounded outwards to 0.1 ns |
| rst_n | no timed path, since only the two synchronizer flip-flops take it; the internal reset is timed as a register |
| output delay | 0 ns min, 10.0 ns max, into registers on the same clock |
| input drive, output load | sky130_fd_sc_hd__buf_4, 20 fF |
| maximum fanout | 16 |

After the flow, the script times the routed block with flow/corner.tcl in OpenROAD, with one corner's Liberty loaded at a time, the committed constraints, and the flow's OpenRCX parasitics (6_final.spef, one RC corner for both). Setup slack includes recovery, and hold slack includes removal. The violation count adds the detailed router's DRC violations, nets with antenna violations, and every max slew, capacitance and fanout violation at both corners.

## Results

The figures below come from the CI run on commit 832bd77 named in the README (decimator_bench and decimator_flow in `signoff run signoff/maydel.toml`), with the bitstream's input delay at 15.4 to 17.5 ns.

| figure | value |
|---|---|
| testbench failures, 885 words checked | 0 |
| unknown output bits in the reset test, 5693 clock edges | 0 |
| setup slack, slow corner | 8.5422 ns |
| hold slack, slow corner | 0.6283 ns |
| setup slack, fast corner | 11.9834 ns |
| hold slack, fast corner | 0.1581 ns |
| violations (DRC, antenna, slew, capacitance, fanout) | 0 |
| cells, without fill and taps | 933 |
| cell area, without fill and taps | 9248 um2 |
| die | 21493 um2 |
| flow run time, synthesis to final report | 4.5 minutes beside the other benches |

The worst setup path runs from the bitstream input through the first integrator's 17-bit increment, which starts at the input delay. Hold is worst at the fast corner.

With the earlier input delay of 15.0 to 17.0 ns the CI run of 77267e6 gave 8.9892 and 12.4696 ns of setup slack and 0.6263 and 0.1573 ns of hold slack. In a run of decimator_flow alone on 0dc1963, with the same slack, the fast corner's worst hold path lay between the two reset synchronizer flip-flops, where it had lain on the phase counter's own feedback with the earlier delay.

<!-- ------------------------------------------------------------------------------------------------------- -->
<!-- README.md  arkquadpll control logic                                                                     -->
<!-- ------------------------------------------------------------------------------------------------------- -->

# arkquadpll control logic

## 1. Design

The control logic (top module `ctrl`) powers up the loop, searches for the ring's band, closes the loop, and
watches lock. It is synthesisable SystemVerilog clocked by the reference (clk_ref), with an asynchronous
active-low reset. The feedback clock (fb) clocks only a small part of the edge meter. Every analog control
level (band, mod, hold, gear, pd, settle) comes from a flop, so no decode glitch reaches the pumps or the ring.

The edge meter counts fb edges between boundaries that the sequencer places on REF's falling edge. A
free-running 8-bit counter on fb is never cleared, so every fb edge falls in exactly one interval. Each
boundary flips a marker, which enters the fb domain through a two-flop synchroniser. The first fb edge that sees
it loads a snapshot of the counter and returns the marker to the REF domain through a second two-flop
synchroniser. The snapshot is static when the returned marker arrives, so it is read without its own
synchroniser. An interval's count is the difference of two snapshots. A marker that does not return within 14
REF cycles (fb stopped) gives no count, and the next interval only sets a new base.

In lock the fb edges sit near REF's rising edge, half a cycle from every marker transition, so the fb domain
samples the marker cleanly and a locked window counts exactly 64.

The edge meter also checks the running count of REF edges minus fb edges at every fb edge. REF/2 is made on
REF's falling edge, and every fb edge must find it flipped since the previous fb edge. A repeat means that a
REF edge or an fb edge went missing. Repeats are counted in a 2-bit Gray code, which crosses back through one
two-flop synchroniser a bit.

## 2. Ports

The ports of `ctrl` are listed below.

| port           | direction | function |
|----------------|-----------|----------|
| clk_ref        | in        | reference clock, 300 MHz |
| rst_n          | in        | asynchronous reset, active low, to be released in step with REF |
| fb             | in        | divided feedback from div78 |
| reg_addr[2:0]  | in        | register address |
| reg_wdata[7:0] | in        | register write data |
| reg_we         | in        | register write strobe, sampled on REF's rising edge |
| reg_rdata[7:0] | out       | read data of the addressed register (combinational) |
| band[3:0]      | out       | ring band code |
| mod            | out       | div78 modulus, 1 divides by 8 and 0 by 7 |
| ccm            | out       | div2 clock-controlled mode |
| hold[1:0]      | out       | 00 closed, 01 pumps stopped and VI at VMID, 10 VI at its bottom, 11 VI at its top. hold[1] drives HOLD1 and hold[0] drives HOLD0, so 01 is HOLD0 high alone |
| gear           | out       | raised pump currents for relock |
| pd             | out       | power-down of the analog blocks |
| settle         | out       | closes the bypass of the bias cell's IBV filter, high from reset to the end of the bias wait |
| lock           | out       | lock detected |
| cal_fail       | out       | calibration failed |

## 3. Registers

The register map is given below. Bits not listed read 0. The reset values select CCM = 1 and ratio 8, and the
start-up sequence begins as soon as reset is released.

| address | name     | bits                                                              | access      | reset |
|---------|----------|-------------------------------------------------------------------|-------------|-------|
| 0       | CTRL     | 0 en, 1 ratio8, 2 ccm, 3 cal_start, 4 band_override, 5 auto_recal | RW          | 0x07  |
| 1       | BAND_OVR | 3:0 band code used while band_override is set                     | RW          | 0x00  |
| 2       | CODE7    | 3:0 stored code for ratio 7, 7 valid                              | RW          | 0x00  |
| 3       | CODE8    | 3:0 stored code for ratio 8, 7 valid                              | RW          | 0x00  |
| 4       | STATUS   | 0 lock, 1 cal_done, 2 cal_fail, 3 lol (sticky), 7:4 band in use   | RO, lol W1C | 0x00  |
| 5       | COUNT    | fb edges in the last counted window                               | RO          | 0x00  |

Writing 1 to cal_start requests a new band search. The bit reads 0. A search that succeeds writes its code and
sets the valid bit of the register of its ratio. Software can write a stored code in the same way.

## 4. Start-up and band search

After reset, or when en is set, the bias is switched on (pd low) and 32 cycles pass with VI parked. Settle is
high from reset and while pd is high, and falls on the clock edge that ends those 32 cycles, exactly 32 cycles
after pd falls (106.7 ns at 300 MHz), so the bias filter is bypassed until the first count begins. It rises
again whenever the bias is powered down, by reset or by clearing en. If
band_override is set, the override code is used and the loop is closed. If the selected ratio has a valid stored
code (and no calibration was requested), that code is loaded and the loop is closed. Otherwise the band search
runs.

The band search is a binary search of four counts with VI parked at VMID (hold = 01). Each count waits 16 cycles
for the band to settle and then counts fb edges over a 64-cycle window. A trial keeps its bit unless the count
is above 64. The four trials leave the counts of the final code and of its upper neighbour, because each code
was counted at the trial of its lowest set bit and its neighbour at the trial of its lowest clear bit. The code
nearer to 64 is kept. Band 0 is never counted by a trial, so a fifth count is spent on it when the search ends
at code 0.

When the search ends on band 15 below the target, or on band 0 above it, an end count is taken with VI at the
far end of its range (hold = 11 or 10) after 32 cycles of settling. Only an end count that is still on the wrong
side sets cal_fail. The logic then stays parked until cal_start is written, the ratio changes or en is cleared.
A search that succeeds stores its code and closes the loop (hold = 00).

## 5. Lock, loss of lock and ratio switch

Once the loop is closed, windows of 64 cycles follow each other with no gap. A window is exact when it counts 64
fb edges and the running count of REF minus fb edges has not moved. Lock is declared after 8 exact windows in a
row. If the loop does not lock within 4 us (1200 cycles) of closing, cal_fail is set.

While locked, any window that is not exact clears lock and sets the sticky lol bit. With auto_recal set, loss of
lock also parks VI and runs the band search again.

A write of ratio8 that changes the ratio while the loop is closed loads the new ratio and its stored code with
the loop kept closed (hold stays 00), and raises GEAR for 192 cycles. The modulus (mod), the band and GEAR change
on the same REF edge, two cycles after the write is sampled. Lock is kept through the switch, and windows that
overlap the first 400 ns (120 cycles) after it do not count as loss of lock. The windows run on without a
break. The stored code is not parked first because its reach does not depend on where VI starts. The closed
loop integrates VI to the same operating point either way, while a park would let the phase run off the new
target for the whole park.

VI is parked at VMID for 4 cycles only where a search follows or the loop is open: a calibration request, loss
of lock with auto_recal, a new ratio without a valid stored code, and a switch made during a search or after
cal_fail. In the last case a valid stored code then closes the loop with GEAR raised, and otherwise the search
runs.

The model (model.loop.relock_ns) runs the same switch. On the plant sets at tt, ss and ff with CCM = 1 it
relocks within 10 ps in the relock times listed below. At ss the error decays on GEAR's slow pole once the
proportional path has taken up the step, so GEAR must stay on until it is inside 10 ps: with the ring's bands
scaled from 0.985 to 1.015 the worst relock there was 503 ns at 128 cycles and 343 ns at 192 or more.

| corner | stored bands (ratio 7, 8) | relock, model |
|--------|---------------------------|---------------|
| tt     | 1, 7                      | 150 ns        |
| ss     | 3, 11                     | 343 ns        |
| ff     | 0, 5                      | 90 ns         |

The constants are parameters of `ctrl`, listed below.

| parameter     | value | meaning |
|---------------|-------|---------|
| BIAS_CYCLES   | 32    | bias settling after pd falls |
| SETTLE_CYCLES | 16    | band settling before a count |
| END_CYCLES    | 32    | VI settling before an end count |
| WINDOW_CYCLES | 64    | window length |
| TARGET_COUNT  | 64    | fb edges in a window at the target |
| LOCK_WINDOWS  | 8     | exact windows before lock |
| LOCK_TIMEOUT  | 1200  | cycles from closing to cal_fail without lock |
| PARK_CYCLES   | 4     | VI park before a search |
| GEAR_CYCLES   | 192   | GEAR after a ratio switch, long enough for the error to settle on GEAR's slow pole at ss |
| RELOCK_CYCLES | 120   | loss-of-lock mask after a ratio switch |

## 6. Verification

`make rtl-lint` runs Verilator's lint with every warning and a Yosys synthesis (read_slang, synth). `make
cocotb` runs the logic bench, which drives the logic from cocotb on Icarus with its loops closed around the
model's plant (model.plant.Plant). Each reference cycle the plant is advanced from the logic's outputs, and fb is
driven as a 1 ns pulse at each rising edge time that it returns. Plant sets are tests/cases/plant_CORNER.json,
or the model's test sets tests/cases/model_CORNER.json where no plant set exists. The cases with the target
outside the bands scale the frequency table of the tt set, and the divider's limit with it.

| case                           | check |
|--------------------------------|-------|
| reset                          | reset values, no unknown output bit after reset, bias wait, settle falling exactly 32 cycles after pd, reset during a search |
| search_ratio8_tt, _ss, _ff     | lock, band among the model's best at VMID (within one count) and reaching the target, stored code, 10 ps held |
| search_ratio7_tt, _ss, _ff     | the same at ratio 7 |
| between_bands_lower, _upper    | target 0.1 of a step above band 8 and 0.98 of a step above band 1, placed so that the nearer band wins whatever way the counts round: band 8, then band 2, is kept |
| unreachable                    | band 15 short of the target by 3 % at the top of VI: cal_fail set, no lock, no stored code |
| end_band                       | band 15 reaches the target 1 % inside the top of VI: end count taken, lock, no flag |
| end_band_low                   | band 0 reaches the target 1 % inside the bottom of VI: end count taken, lock, no flag |
| ratio_switch                   | 8 to 7 and back with stored codes: loop never opened, edge error within 10 ps in 400 ns and within 10 cycles of the model's relock, lock held, lol clear, GEAR high for 192 cycles |
| slipping_loop                  | ring pinned 0.4 % slow: lock never declared, cal_fail set |
| missing_ref_edge               | one REF edge dropped in lock: lock cleared, lol set and sticky, relock |
| missing_ref_edge_recal         | the same with auto_recal: the search runs again before relock |
| registers                      | write and read-back, override, cal_start, lol clear, power-down |

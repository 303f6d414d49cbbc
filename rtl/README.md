# Calibration and lock logic

The logic runs on the reference clock (4 ns) and on the divider output fb (1.25 ns at the fastest band at N = 8). It brings the core out of reset, selects the band, trims the pump current, closes the loop on a phase coincidence and watches lock. Every control to the core leaves from a flop on ref's rising edge, except `cp_en` and `vc_hold`, which leave flops on ref's falling edge. The only logic clocked by fb is the edge counter in `qpll_fb_count`, and one ref flop samples fb for the release.

| module             | function                                                               |
|--------------------|------------------------------------------------------------------------|
| `qpll_logic`       | top: reset synchroniser, output flops, connections                     |
| `qpll_sequencer`   | calibration steps, release on the phase coincidence, watchdogs, status |
| `qpll_band_search` | 5-bit successive approximation and the check at 0.35 vdd               |
| `qpll_gain_trim`   | two count windows at N = 8 and the pump code                           |
| `qpll_lock_detect` | lock windows, lock and loss of lock                                    |
| `qpll_fb_count`    | fb edges between window bounds, handed to the ref domain               |
| `qpll_regs`        | register port                                                          |
| `qpll_sync`        | two-flop synchroniser                                                  |
| `qpll_pkg`         | step lengths, taps and failure causes                                  |

## 1 Ports

The reference clock port is named `ref_clk` because `ref` is a SystemVerilog keyword. The core's control ports keep the names of the analog core.

| port                  | direction | function                                                        |
|-----------------------|-----------|-----------------------------------------------------------------|
| `ref_clk`             | input     | 250 MHz reference                                               |
| `fb`                  | input     | divider output                                                  |
| `rst_n`               | input     | asynchronous reset, released synchronously to `ref_clk`         |
| `reg_addr[3:0]`       | input     | register address                                                |
| `reg_wdata[7:0]`      | input     | write data, taken on `ref_clk` while `reg_we` is high           |
| `reg_we`              | input     | write enable                                                    |
| `reg_rdata[7:0]`      | output    | read data of `reg_addr`, combinational, 0 in reset              |
| `locked`              | output    | lock declared and held                                          |
| `cal_done`            | output    | last calibration ended in lock                                  |
| `cal_fail`            | output    | last calibration failed, cause in STATUS                        |
| `b[4:0]`              | output    | band, code 0 the fastest                                        |
| `c[5:0]`              | output    | pump code                                                       |
| `cp_en`               | output    | pump enable, low whenever `vc_hold` is high, on ref's falling edge |
| `n[4:0]`              | output    | divider setting N                                               |
| `vc_hold`             | output    | preset holds vctrl and the C1 node, on ref's falling edge       |
| `vc_sel[1:0]`         | output    | preset tap: 0 for 0.35, 1 for 0.5, 2 for 0.6, 3 for 0.65 vdd    |
| `start`               | output    | ring start, high during reset                                   |
| `bs_run`, `bs_trim`   | output    | band detector run and comparator offset trim                    |
| `bs_dec`              | input     | band detector decision, high when the ring is fast              |

## 2 Calibration

A calibration starts after reset, on a write of 1 to CONTROL bit 0, and on a loss of lock when recalibration is enabled. It latches N, K and the override enables as it starts, so a register write during a calibration takes effect at the next one.

The steps and their lengths in reference cycles, counted from the first cycle of the preset, are listed below. The search, trim, align and lock lengths are those seen in the logic bench of commit 0a867b6 (`signoff sim signoff/qpll.toml logic`, RTL simulation), where the align step took 4 to 58 cycles and lock at tt and N = 16 came 239 cycles after the release.

| step    | cycles        | action                                                                                |
|---------|---------------|---------------------------------------------------------------------------------------|
| preset  | 34            | vctrl at 0.6 vdd, pump off; `bs_trim` high 32 cycles, `bs_run` one cycle longer        |
| search  | 72 to 82      | 10 a bit from 10000; a slot for band 0 when the search ends there; 10 settle and 10 for the check at 0.35 vdd |
| trim    | 569 to 571    | N = 8; at 0.35 and then 0.65 vdd, settle 16 and count 256; code from the counts        |
| close   | 16            | N restored, vctrl at the release tap                                                  |
| align   | 3 to 256      | fb sampled each ref edge until the phase coincidence, then the release                |
| lock    | about 240     | from the release; the detector starts 100 cycles later, its first counted window 102.5 |

A search slot is 10 cycles. The band changes as `bs_run` rises and `bs_run` stays high for 9 cycles. `bs_dec` is sampled 28 ns after `bs_run` rose and taken through a two-flop synchroniser as the slot ends. The detector holds its decision at slow until the comparator fires, so a decision that has not come by then reads slow. A fast band, whose fb period is under the reference period, decides within about 23 ns (two reference periods, up to 3.5 fb periods and the comparator), so only a slow band can run out of time. The search keeps the slowest band still fast at 0.6 vdd. When that band is still fast at 0.35 vdd the next slower band is taken, so lock falls on the straight part of the tuning curve.

Each trim window is bounded on ref's falling edge and counts fb edges, so a count is the model's whole count or one more. The code is round(K N / d) with d the count at 0.65 vdd less the count at 0.35 vdd, computed as floor((2 K N + d) / (2 d)) by nine restoring steps. It is never clipped.

Lock windows are 32 reference cycles, bounded on ref's falling edge, half a period away from the fb edges of a locked loop. Lock is declared when the fb count less 32, summed over the last four windows, is exactly zero. Once locked, the differences are accumulated, and lock is lost when the sum reaches 4 either way or a window's count does not return. The first counted window opens half a period after the 102nd reference edge from the release, and `locked` rises about nine reference cycles after the bound that closes the window declaring lock (three fb edges and six ref edges of handshake and flops). The model (`model.calibration`) takes these lengths, the step lengths above and the package's constants from one place, and the logic bench holds the model's calibration time against the logic's within one reference cycle in every case that locks.

## 3 Release

A PFD that arms only while ref is low loses the enabling edge when the pump starts on ref's rising edge, and the loop then starts on a down pulse of up to a whole period. The loop is therefore released on a phase coincidence. From the trim's counts the error of the 0.5 vdd tap against lock is count_low + count_high - 64 N half counts. The tap to hold during the wait is selected from that error as listed below.

| error e (half counts)  | tap held | fb at the tap | coincidence (sample change) |
|------------------------|----------|---------------|-----------------------------|
| e > 0 and 8 e >= 5 N   | 0.5 vdd  | fast          | 0 to 1                      |
| e < 0 and -8 e >= 5 N  | 0.5 vdd  | slow          | 1 to 0                      |
| otherwise              | 0.6 vdd  | fast          | 0 to 1                      |

Within 5 N / 8 half counts (about 1%) the phase slips too slowly to bound the wait, so the 0.6 vdd tap, several percent fast, is held instead. The close step holds the tap for 16 cycles and the align step then samples fb on every ref rising edge. The coincidence is a change of that sample between two consecutive edges, both taken in the align step, in the direction of the table. On the falling edge that follows the edge taking the changed sample, `cp_en` rises and `vc_hold` falls, so the sample has half a period to resolve before it is used. The first rising ref edge the PFD sees is then one to two slip steps (the tap's frequency error times the reference period) from fb, fb early when it runs fast. The wait is at most one whole slip and two cycles, and a wait that reaches 256 cycles fails with cause 9, so the loop is never released at an unknown phase. The lock timeout and the detector's 100-cycle wait run from the first ref edge after the release.

With the code override the trim does not run and there are no counts. The loop then closes at the end of the close step from the 0.5 vdd tap, `cp_en` rising on ref's falling edge. This start is not aligned, and the first PFD event may see fb anywhere within a period.

`cp_en` falls and `vc_hold` rises on the falling edge after the loop leaves the closed states (a request, a recalibration or a failure), and `cp_en` is never high while `vc_hold` is.

## 4 Failures

Every path that cannot end in lock ends in `cal_fail`, with the pump off, vctrl held at 0.5 vdd and the cause in STATUS. The logic then waits for a request. A calibration is never retried by itself.

| cause | condition                                                                | ends within                          |
|-------|--------------------------------------------------------------------------|--------------------------------------|
| 1     | search ends at band 0 and band 0 is still slow                           | the search step                      |
| 2     | search ends at band 31 still fast                                        | the search step                      |
| 3     | count difference under 16                                                | the trim step                        |
| 4     | a count window never opened or its count never returned                  | the window end, or 32 cycles after it |
| 5     | code outside 7 to 63                                                     | the trim step                        |
| 6     | lock not declared within 500 cycles (2 us) of the release                | 500 cycles after the release         |
| 7     | lock lost within 1024 cycles of being declared after a calibration, or lost again before lock has held 8192 cycles since an earlier loss | the loss of lock |
| 8     | search over 128 cycles or trim over 1024 cycles                          | that watchdog                        |
| 9     | no phase coincidence within 256 cycles of the align step                 | 256 cycles into the align step       |

Cause 7 stops a loop that cannot hold lock from cycling through lock and loss. A loop a fraction of a percent off frequency, which four 32-cycle windows cannot tell from lock, locks and loses lock after up to 2000 cycles, past the guard. A loss of lock after the guard recalibrates when CONTROL bit 1 is set. Otherwise the loop stays closed, `locked` falls and the detector keeps looking for lock. Either way the loss is remembered, and a further loss before lock has held 8192 reference cycles without a break fails with cause 7. The memory clears after that hold, on a request from CONTROL bit 0 and at reset, never on a recalibration the logic starts itself.

Cause 8 guards against a corrupted state only. The search and the trim end by their own counts, well inside their watchdogs, so no sequence the logic can reach fires it.

## 5 Registers

The registers are written on the rising edge of `ref_clk` while `reg_we` is high. A write of a value outside its range is refused whole, leaves the register unchanged and sets STATUS bit 3.

| address | name       | bits | access | reset | function                                                       |
|---------|------------|------|--------|-------|----------------------------------------------------------------|
| 0x0     | CONTROL    | 0    | W      | 0     | 1 starts a calibration, reads 0                                |
|         |            | 1    | RW     | 0     | recalibrate on loss of lock                                    |
|         |            | 2    | RW     | 0     | band override enable                                           |
|         |            | 3    | RW     | 0     | code override enable                                           |
| 0x1     | N          | 4:0  | RW     | 16    | divider ratio in lock, 12 to 19                                |
| 0x2     | BAND       | 4:0  | RW     | 16    | band override, 0 to 31                                         |
| 0x3     | CODE       | 5:0  | RW     | 32    | pump code override, 7 to 63                                    |
| 0x4     | K          | 7:0  | RW     | 187   | trim constant                                                  |
| 0x5     | STATUS     | 0    | R      | 0     | locked                                                         |
|         |            | 1    | R      | 0     | cal_done                                                       |
|         |            | 2    | R      | 0     | cal_fail                                                       |
|         |            | 3    | R, W   | 0     | a write was refused; any write to STATUS clears it             |
|         |            | 7:4  | R      | 0     | failure cause                                                  |
| 0x6     | BAND_FOUND | 4:0  | R      | 16    | band in use                                                    |
| 0x7     | CODE_FOUND | 5:0  | R      | 32    | pump code in use                                               |
| 0x8     | COUNT_LOW  | 7:0  | R      | 0     | count at 0.35 vdd, bits 7:0 (0x9 holds bits 10:8)              |
| 0xA     | COUNT_HIGH | 7:0  | R      | 0     | count at 0.65 vdd, bits 7:0 (0xB holds bits 10:8)              |

With the band override the search is skipped and BAND is used. With the code override the trim is skipped and CODE is used. K = 187 is the model's trim constant for a closed-loop bandwidth of 15.5 MHz at nominal values in the per-cycle loop (model.loop.TRIM_CONSTANT).

## 6 Clock domains and reset

The fb counter runs free and restarts at every window bound. A bound is a toggle from ref's falling edge, synchronised into fb by two flops. The counter copies its count into a holding register as it sees the toggle and returns the toggle, which crosses back by two flops. The holding register is stable from then until the next bound, so the ref side reads it without a multi-bit hazard. The detector decision crosses by two flops. fb is sampled by a single ref flop for the release, and its output is used half a period later on the falling edge, which is its time to resolve. In the routed logic of the flow bench on commit 0a867b6 (`signoff sim signoff/qpll.toml flow`, timed again outside the bench without derates), ref reaches that flop's clock pin 122.8 ps after the `ref_clk` pin at the slow corner and 68.6 ps at the fast one, and fb reaches its data pin after 62.6 and 36.1 ps. Referred to the pins, the sample is taken 60 and 32 ps after ref's edge. The model's release skews allow the sample 0.1 ns from the PFD's ref edge, so the clock latency alone exceeds that at the slow corner, and the margin depends on the delay of ref and fb into the PFD, which this flow does not see.

`rst_n` clears every flop at once and is released through two flops on `ref_clk`. The fb flops leave reset asynchronously to fb. Only the free counter can catch that edge, and the first count after a reset or any gap is discarded.

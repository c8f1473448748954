# pll_ctrl

pll_ctrl is the control logic of the clock generator. It holds the APB registers, the sequencer with its band search, the lock and slip detector, the reference watchdog, and the MASH 1-1 modulator that sets the divider ratio. The RTL is in `rtl/pll_ctrl.sv`, with the div edge counter and the slip detector in `rtl/pll_ctrl_edges.sv` and the modulator in `rtl/mash11.sv`. Its ports are in the datasheet. rst_n clears every flop at once, except en, which it sets, and is released through two flops in each clock domain, because the oscillator can run through a reset. rst_n must be held low for at least three reference cycles.

We use three flop groups:

- the reference domain on the rising edge of clk_ref (registers, sequencer, lock windows, rising-edge sampler)
- the falling edge of clk_ref (falling-edge sampler and en)
- the div domain (modulator, div edge counter, the synchronisers of the modulator's setting, and the reference watchdog)

## Registers

paddr is a byte address. The bus has no wait states (pready is tied high), and reads are combinational from psel and paddr.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | RW | 1 |
| | | 1 | auto_return | RW | 1 |
| | | 2 | force_ref | RW | 0 |
| | | 3 | restart | W, reads 0 | 0 |
| 0x4 | FREQ | 15:0 | F, fraction in units of 2^-16 | RW | 0 |
| | | 19:16 | N, with N + F/65536 from 8.0 to 12.0 | RW | 10 |
| 0x8 | LOOP | 4:0 | band override value | RW | 16 |
| | | 5 | band override enable | RW | 0 |
| | | 15:8 | reach threshold, in counts of 256, 1 to 255 | RW | 16 |
| 0xC | STATUS | 0 | locked | R | 0 |
| | | 1 | lost, sticky | R, write 1 to clear | 0 |
| | | 2 | cal_fail | R | 0 |
| | | 3 | rejected, sticky: a FREQ or LOOP write was out of range and ignored | R, write 1 to clear | 0 |
| | | 4 | ref_stopped, sticky: the watchdog saw the reference stop | R, write 1 to clear | 0 |
| | | 12:8 | band | R | 16 |
| | | 19:16 | state (table below) | R | 0 |

Every bit not listed reads 0. Because enable and FREQ reset to 1 and 1.0 GHz, the loop starts and locks at 1 GHz after reset without software. A write to FREQ, or a 1 written to CTRL.restart, restarts the sequence at the band search. LOOP is read at the next band search. irq is high while lost or ref_stopped is set, and while the watchdog flags a missing reference, so it stays high until software clears both bits. sel_pll is held low while force_ref is set, even in lock. A 0 written to CTRL.enable hands the spine to the reference and then stops the oscillator, as described below.

FREQ is checked as a whole. N + F/65536 must lie within 8.0 to 12.0, so N = 12 is taken only with F = 0, and no setting can take the modulator's ratio past the divider's 7 to 14 or ask for more than the 1.2 GHz on which the switch-over figure rests. LOOP is rejected when its reach threshold is 0, which would fail every search that ends on band 0 or 31. The band override field is five bits wide and each of its values is a band, so it has no value to reject. A rejected write sets STATUS.rejected and does nothing else: the registers keep their last good values, no search starts, lock is kept and irq does not rise.

## Sequence

| State | Code | Cycles | preset | sel_pll | en | Modulator |
|---|---|---|---|---|---|---|
| HANDOVER | 9 | 3 | 1 | 0 | 1 | running |
| OFF | 0 | at least 2, and while enable is 0 | 1 | 0 | 0 | restart |
| BIAS | 1 | 100 | 1 | 0 | 1 | restart |
| CLEAR | 2 | 16 | 1 | 0 | 1 | restart, new setting taken |
| SEARCH | 3 | 5 × 84 | 1 | 0 | 1 | running |
| FINAL | 4 | 2 × 276 | 1 | 0 | 1 | running |
| ACQUIRE | 5 | up to 1200 | 0 | 0 | 1 | running |
| LOCKED | 6 | | 0 | 1 | 1 | running |
| LOST | 7 | until restart | 1 | 0 | 1 | running |
| FAIL | 8 | until restart | 1 | 0 | 1 | running |

After reset, en stays low for at least two cycles and the bias then has 1 us with preset held. CLEAR then copies FREQ into a shadow register and holds the modulator in restart while the div domain takes the shadow. The band search follows with the modulator running:

- For each band bit from the MSB, the bit is set, 20 cycles pass, and div is counted over 64 cycles. The bit is kept if the count is at most 64.
- The resulting band b and then band b + 1 are each counted over 256 cycles after 20 cycles of settling, and the one whose count is nearer 256 is kept. A tie keeps b. Band 31 has no upper neighbour, so its own count decides.
- If the chosen band is 0 or 31 and its count lies further from 256 than the reach threshold, cal_fail is set and the sequencer goes to FAIL.

With the override enabled, CLEAR goes straight to ACQUIRE on the override band. ACQUIRE releases preset and counts div over 64-cycle windows, the first of which starts four cycles after the release. Four windows in a row with a count of exactly 64 and no slip give LOCKED at the end of the fourth, and only then is the spine handed to the loop. A window with another count or a slip starts the count of good windows again. If lock is not reached within 1200 cycles (12 us) of releasing preset, cal_fail is set and the sequencer goes to FAIL. In FAIL and LOST the spine stays on the reference, preset is held, and STATUS shows the state until a restart, a FREQ write or a reset.

The time to lock from reset is about 0.05 us with en low, 1 us of bias, 0.16 us of CLEAR, 9.72 us of search, the acquisition, and 2.6 us for the four windows.

## Disable, reset and loss of lock

The clock switch clears its PLL-side enable flops only on PLL clock edges or while en is low. en low also stops the oscillator, so en must not fall while the switch still passes the PLL clock, or the last PLL pulse at the spine is cut short. Every way out of the running loop therefore moves the spine first and stops the oscillator afterwards:

- Disable (CTRL.enable written 0) and loss of lock go to HANDOVER. sel_pll and locked fall and preset rises at the next edge, while en stays high for three reference cycles, more than the switch needs to move to the reference (two PLL edges and two reference edges). en then falls in OFF and stays low for at least two cycles, which clears the PLL-side flops even if the oscillator has stopped. The bias wait follows. After a loss of lock the sequence goes on to CLEAR, or to LOST without auto_return, and after a disable it waits in OFF until enable is written 1.
- Reset drops sel_pll, locked and preset at once but holds en high while rst_n is low. en falls at the first falling reference edge after rst_n rises and stays low until the sequencer has left OFF, about four reference cycles after the release. The bias wait follows.

A FREQ write or force_ref in lock moves the spine to the reference with the oscillator running, and en stays high.

The reset order has one limit. No flop can count reference cycles while rst_n holds it, and a flop that rst_n does not hold is unknown at power-up, so the logic cannot drop en three cycles into a long reset without leaving en unknown at power-up, which the reset test counts. en therefore stays high through reset and falls after its release. A reset in lock needs rst_n low for three reference cycles, so that the switch has taken the reference before en falls. At power-up the PLL-side flops are cleared by the ring's first edges if the ring starts during reset, and otherwise once en falls. The switch sets both reference-side flops while en and sel_pll are both low, so the reference reaches the spine at the first rising reference edge after en falls. The switch bench runs its power-up under pll_ctrl with a reset of exactly three reference cycles.

en is a flop on the falling edge of clk_ref whose asynchronous set is rst_n, with no gate after it. An earlier en was that flop ANDed with a term of rst_n, and with rst_n reaching the gate 450 ps after the flop's set, en dipped for 194 ps at the assertion of a reset in lock and the spine carried a 282 ps pulse at tt. The flop needs no timing exception. A release of rst_n close to a falling edge only moves the fall of en on by a cycle.

Note that a 64-cycle trial reads the floor or the ceiling of the true count. A band up to 1/64 above the target can therefore be kept, and the final pair is then that band and the one above it. The chosen band then lies within the larger of half a band step and 1.6%, plus 0.4%, of the target.

## Lock and slip detector

div is counted in the div domain by a 10-bit binary counter with a Gray copy in its own register. The Gray register is sampled by two-flop synchronisers on both edges of clk_ref and converted back to binary in the reference domain. It moves one bit per div edge, so each sample reads either the old or the new count. The lock windows and the band search use the count sampled on the rising edge.

Each sampler keeps the difference between div edges and reference edges since its baseline. A departure that holds, with one sign, for two samples is a lasting change, and the baseline moves to the new value. A departure that the next sample undoes is wander (an interval with no edge and then one with two, or the reverse) and is ignored. A slip is a lasting change seen by both samplers, with the same sign, within two reference cycles. The phase can rest across one sampler's boundary for a long time, but a true slip moves it across both. The baselines are reset outside ACQUIRE and LOCKED and during the first 4 cycles of ACQUIRE.

In LOCKED a slip, a window with a count off by 2 or more, or two windows in a row whose counts sum to 130 or more or to 126 or less, is a loss of lock. One window of 63 or 65 is div wandering across the sampling edge (within an oscillator period of it), and the next window gives the count back, so two windows of wander sum to 128 ± 1. A steady error of one count a window sums to 130 or 126. Without the pair rule a loop whose vctrl sits at a rail and counts 65 in every window would flag no slip, since the phase crosses the two samplers' edges about 30 cycles apart, and would stay locked and selected. At the next clock edge preset is asserted, sel_pll falls, lost is set and irq rises. The sequencer then goes through HANDOVER, OFF and the bias wait, and with auto_return on to CLEAR and a new search, otherwise it waits in LOST. The slip itself is not registered, so preset rises at the edge after the detection. With div lagging by 3 ns, the slip is flagged 37 ns after a missing div edge (edge case missing_edge), because the synchroniser takes 2 cycles, the lasting test 1 and the falling-edge event half a cycle more.

## Stopped reference

Every flop of the sequencer and the lock detector runs on clk_ref, so a reference that stops freezes them in LOCKED with sel_pll high. The phase detector then latches DN at the next div edge and the pump pulls vctrl toward its floor. The watchdog sees this from the div domain. A reference-domain flop toggles at every reference edge, and in lock eight div edges without a change of its synchronised copy raise ref_missing. The watchdog is armed in lock alone, because outside it div can run at half the reference rate or less, where the sampled toggle could look still. ref_missing holds preset, so the ring returns to its band's preset frequency, and raises irq. The spine stays on the PLL, because the reference has no clock to give. ref_missing stays high until the reference domain has taken it, two cycles after the reference returns, which is a loss of lock there. STATUS.ref_stopped and lost are set and the sequence goes through the hand-over, the bias wait and, with auto_return, a new search, as after any loss of lock.

The logic case reference_stopped stops the reference for 3 µs in lock at 1.0 GHz, for the model's phase detector too. Its figures are in the results below.

## Clock crossings

| From | To | Scheme | Constraint for the flow |
|---|---|---|---|
| div_gray (div) | rise_meta, fall_meta | Gray code, two flops | max delay 4 ns, no hold check |
| restart_ref, capture_ref | restart_meta, capture_meta (div) | two flops | false path |
| shadow_n, shadow_f | modulator_n, modulator_f (div) | loaded only while capture is synchronised, the shadow is steady for 4 cycles either side | false path |
| fall_event (falling clk_ref) | slip logic (rising clk_ref) | same clock, half cycle | 5 ns |
| align (rising clk_ref) | falling-edge sampler | same clock, half cycle | 5 ns |
| rst_n | ref_reset_meta, div_reset_meta | asserted at once, released through two flops | recovery and removal on the synchronised resets |
| rst_n | en_q (falling clk_ref) | asynchronous set, released at any phase | none, a late release moves the fall of en by a cycle |
| ref_toggle, missing_seen | toggle_meta, seen_meta (div) | two flops | false path |
| locked_q | armed_meta (div) | two flops | false path |
| ref_missing (div) | missing_meta | two flops | false path |
| ref_missing (div) | preset, irq | level, ORed with reference-domain flops | false path |

ratio comes straight from the modulator's flops, with bit 0 from the falling edge of div.

## Co-simulation shell

`rtl/pll_ctrl_cosim.sv` runs pll_ctrl inside ngspice's d_cosim (`make rtl` builds `build/rtl/pll_ctrl_cosim.vvp`). At each rising edge of rst_n it forces the registers, the modulator's setting and the sequencer into the state that a finished band search leaves, so the logic is acquiring with preset released from that edge on. rst_n must be pulsed low at the start of the run.

| Vector | Bit | Signal |
|---|---|---|
| input | 2 (first listed) | clk_ref |
| | 1 | div |
| | 0 | rst_n |
| output | 7:4 (first listed is 7) | ratio[3:0] |
| | 3 | preset |
| | 2 | sel_pll |
| | 1 | locked |
| | 0 | slip seen, held until reset |

The plusargs are +n=N, +f=F (the 16-bit code), +band=B and +record+PATH. The ratio record has the same format as that of `rtl/mash11_cosim.sv`.

`rtl/pll_ctrl_switch_cosim.sv` (`build/rtl/pll_ctrl_switch_cosim.vvp`) runs pll_ctrl for the switch bench. Its input vector is clk_ref, div and rst_n (first listed is bit 2), its output vector en, sel_pll, preset and locked (first listed is bit 3). The logic runs from the bench's reset through OFF into the bias wait. The shell then forces the sequencer into LOCKED with its lock window started at the present count, because the calibration and acquisition take about 14 us, and holds it there until the bench stops div. After the logic's own loss of lock and bias wait, it runs ten rounds of 12 reference cycles: LOCKED is forced again, CTRL.enable is set to 0 four cycles later and to 1 five cycles after that, each half a cycle before the edge at which an APB write would take it. After the last round the shell forces LOCKED at every bias wait, and the bench's own rst_n falls five times in lock, 10 reference cycles apart, each time for three reference cycles. The resets come from the bench and not from the shell, so that each falls at a chosen phase of the PLL clock, which the shell does not see. The shell stops with a fatal error if a reset finds the sequencer out of LOCKED at the last reference edge. Everything else on en and sel_pll is the logic's own.

## Verification

The logic bench (`benches/logic.py`, command bench `logic`) runs in Icarus with cocotb. Its edge cases drive `pll_ctrl_edges` with fixed div edge patterns. Its loop cases close pll_ctrl around the loop model (`model/loop.py`) with the typical parameters in `tests/cases/loop_params_tt.json`: the model's ref and div edges drive clk_ref and div, and band, preset, en and the next ratio go back to the model. A case that fails stays in the count as a miss. The loop cases hold rst_n low for 40 ns at power-up.

The bench also runs the reset test, `tests/pll_ctrl_reset_tb.sv`. It looks at every output of pll_ctrl 17 times: before and after the reference starts in reset, 20 cycles after the release, during the band search with div running, and in a second reset. Each register is read over APB in both resets and after the release. Every field and every unlisted bit is compared with the reset column of the register table, and en, preset, sel_pll, locked, irq, band and pready are compared with their reset levels wherever the design holds them. band is not compared during the search, ratio is only checked for unknown bits, and STATUS.state must read OFF in reset and BIAS 20 cycles after the release. A bit counts once in reset_x (799 bits), either as unknown or as a mismatch.

| Case | Checks |
|---|---|
| steady_lag, wander_across_falling_edge, lag_rests_across_falling_edge, wander_across_rising_edge, late_edge_undone | no slip flagged |
| missing_edge, extra_edge | exactly one slip |
| cold_start_0p8, cold_start_1p0, cold_start_1p2 | lock from reset, band allowed by the search, vctrl in 0.5 to 1.2 V, div at the reference rate, spine handed over at lock |
| beyond_top_band | 1.2 GHz, the highest setting, with every band lowered until band 31 runs 10% below it at the preset: band 31, cal_fail, spine never handed over |
| acquisition_timeout | div kept from the logic once preset is released: cal_fail 12 us later, preset held |
| between_bands | target 70% of the way from one band to the next: the upper band is kept |
| bottom_band_high | every band raised so that band 0 runs at 0.83125 GHz at the preset (count 266 at 0.8 GHz): band 0 kept, lock |
| top_band_low | every band lowered so that band 31 runs at 1.18 GHz at the preset (count 251.7 at 1.2 GHz): band 31 kept, lock |
| slip_auto_return, slip_held | one div edge kept from the logic in lock: hand-over within 60 ns with preset no later, lost and irq set, then a new lock or a wait in LOST until restart |
| frequency_write_in_lock | 1.0 to 1.1 GHz: spine back on the reference, no lost, new lock |
| fraction_to_integer | N = 8, F = 0.1 to N = 9, F = 0: ratio constant 9 after the new lock |
| reset_in_lock | reset values at once, sel_pll at once, en high through the reset and low for two cycles after it, new lock at the reset setting |
| loss_without_ctrl_write | one div edge withheld in lock with CTRL never written: a new lock, so auto_return comes from its reset value |
| band_override | lock on the override band with the search skipped |
| power_up_order | en high in reset, falling at the first falling reference edge after its release and low for two cycles, preset held, sel_pll still |
| disable_in_lock | CTRL.enable written 0 in lock: sel_pll falls first, en three cycles later and stays low, no irq, and after enable is written back a new lock with the bias wait |
| loss_of_lock_clears_switch | div kept from the logic for good in lock: sel_pll within 60 ns, en three cycles after it and low for two, lost set |
| below_bottom_band | every band raised so that band 0 runs 10% above 0.8 GHz at the preset (count 281.6): cal_fail on band 0 from the reach test, before 12 us from power-up and with preset never released |
| force_ref_in_lock | force_ref set in lock: sel_pll falls, lock, preset and en stay, sel_pll rises again when force_ref is cleared |
| lock_after_four_windows | band override at 1.0 GHz: each window's count taken from the ref and div edge times (div edges between reference edges j - 66 and j - 2 for the window that ends at edge j) and compared with the RTL's, the settling windows named, and lock exactly at the end of the first run of four good windows |
| bad_window_in_acquisition | one div edge withheld from the logic in the window after two good ones: that window reads 63 with a slip, and lock comes exactly at the end of the fourth good window after it |
| wander_at_sampling_edge | 1.0345 GHz, div moved in the logic's view over 2 µs until its mean sits on the rising reference edge, then 16 windows: at least one window of 63 or 65, locked high before the first, lock, spine and irq held, every pair of windows within 127 to 129, no slip |
| count_off_fast, count_off_slow | div one count a window fast or slow in the logic's view only, from a slow drift of its delay: no slip, no single window off by two, loss exactly at the end of the second window off by one |
| two_counts_off | one window reads 63 and the next 66, so the pair sums to 129: loss exactly at the end of the window that reads 66, from the single-window test |
| drift_to_loss_fast | in lock the band rises 0.25% per us and stops following vctrl 30 mV below its lock level: loss before the oscillator is 2.5% fast, with no slip |
| bad_settings | in lock, FREQ written with N = 12 and F = 0x8000, 0xFFFF and 0x0001, N = 13, 14 and 15, N = 7 with F = 0xFFFF, N = 0, and LOOP with reach 0: rejected set and cleared by a write, FREQ and LOOP unchanged, no irq, lock, spine, preset and ratio kept; then N = 12 with F = 0 is taken and starts a search |
| reference_stopped | clk_ref stopped for 3 us in lock, for the model too: preset and irq within 200 ns, spine and en held, the oscillator within 1% of its band's preset frequency at the end of the stop, then a new lock with ref_stopped and lost set, and irq low once both are cleared |
| drift_to_loss | in lock the band falls 1% per us and cannot rise above its 1.2 V figure: loss of lock before the oscillator is 5% slow |
| close_final_choice | the highest target, on a 0.1 MHz grid, at which the search's Python copy keeps band b: band b kept |
| search_matches_model | 0.85, 1.03 and 1.17 GHz: band and cal_fail among the outcomes of the search's Python copy (`model/search.py`) |
| real_slip_top | one div edge dropped by the divider itself at 1.2 GHz in lock, so the model's pump sees it too: highest oscillator frequency before preset |

`benches/logic_loop.py` runs one setting from power-up and prints lock_time_us for the model bench. The planted fault `tests/faults/band_search_inverted.patch` keeps a bit when its count is above 64, and nineteen mutations of the logic and its modulator are kept as patches in `tests/cases/mutations` (results below).

## Results

We ran the logic bench once with `signoff sim signoff/pll.toml logic -j 1` (no analog corner, printed as tt) on commit cd72bbf, with `tests/cases/loop_params_tt.json` as committed there (bands 14, 21 and 27 for 0.8, 1.0 and 1.2 GHz). Every case passed: failures = 0, cases = 41, reset_x = 0. The figures are from the loop model.

| Case | Band | Figures |
|---|---|---|
| cold_start_0p8 | 14 | lock 14.19 us from power-up, vctrl 0.801 V |
| cold_start_1p0 | 21 | lock 14.19 us, vctrl 0.917 V |
| cold_start_1p2 | 27 | lock 14.19 us, vctrl 0.807 V |
| beyond_top_band | 31 | cal_fail at 8.29 us, table scaled by 0.762 |
| acquisition_timeout | | cal_fail 12.02 us after the release of preset |
| between_bands | 22 | target 1.0072 GHz, vctrl 0.819 V |
| bottom_band_high | 0 | table scaled by 1.396, vctrl 0.694 V |
| top_band_low | 31 | table scaled by 0.824, vctrl 0.923 V |
| slip_auto_return | | hand-over 50 ns after the edge was withheld, new lock 14.14 us later |
| slip_held | | hand-over 50 ns, new lock 13.13 us after the restart |
| frequency_write_in_lock | 24 | new lock 13.07 us after the write |
| fraction_to_integer | | new lock 13.13 us after the write, 1340 div cycles at ratio 9 |
| reset_in_lock | 21 | en high 110 ns from the reset and then low 30 ns, new lock 13.52 us after reset |
| loss_without_ctrl_write | | new lock 14.22 us after the withheld edge |
| band_override | 21 | lock 4.38 us from power-up |
| power_up_order | | en low 30 ns after its fall |
| disable_in_lock | | en falls 35 ns after sel_pll, new lock 14.03 us after enable is written back |
| loss_of_lock_clears_switch | | sel_pll 49 ns after div stopped, en 35 ns later |
| below_bottom_band | 0 | cal_fail at 10.96 us, table scaled by 1.477 |
| lock_after_four_windows | | lock at the end of window 5, after one settling window of 63 |
| bad_window_in_acquisition | | two good windows, a bad one of 63, lock at the end of window 8 |
| wander_at_sampling_edge | | lag 2.146 ns before the move, 7 of 19 windows at 63 or 65, lock held |
| count_off_fast | | windows 65 and 65, loss 1.07 us after the drift began |
| count_off_slow | | windows 64, 63 and 63, loss 1.71 us after the drift began |
| two_counts_off | | windows 63 and 66, loss at the end of the 66 |
| drift_to_loss | | loss 9.40 us into the drift, oscillator 2.37% slow |
| drift_to_loss_fast | | loss 8.76 us into the drift, oscillator 1.31% fast |
| bad_settings | | nine writes rejected, lock kept |
| reference_stopped | 21 | preset and irq 128.8 ns into the stop, oscillator down to 0.871 GHz before preset and at 0.984 GHz at the end of the stop, new lock 14.21 us after the reference returned |
| close_final_choice | 21 | target 0.99861 GHz |
| search_matches_model | 16, 22, 26 | each band among the outcomes of `model/search.py` |
| real_slip_top | 27 | highest frequency 1.2281 GHz before preset, which rose 70 ns after the withheld edge's cycle began |

The hand-over time counts from the moment the next div edge was withheld, so it includes up to one div period before the missing edge. The lock time is set by the sequence. The loop settles during the first window after preset is released, and the next four windows are clean, so lock comes 13.5 us of sequence plus one window after reset. A loss of lock now passes through the bias wait, so slip_auto_return relocks 1 us later than slip_held does after its restart. In reference_stopped the oscillator falls before preset rises because the pump's down current flows through R1 at once when the phase detector latches DN.

Nineteen mutations of the logic and its modulator, and `tests/faults/band_search_inverted.patch`, were run through the bench on commit bb282a1 (doc/runs/logic-mutations.txt). Every mutation of pll_ctrl fails it. The one survivor, a carry taken one cycle early in the modulator, keeps the mean ratio and passes the logic bench, and the modulator's own test and bench catch it (row modulator_failures).

The switch bench drives a second switch and spine from pll_ctrl through `rtl/pll_ctrl_switch_cosim.sv` (schematic, PLL clock an ideal 1.236 GHz pulse, `signoff sim signoff/pll.toml switch --corner C -j 1` at tt, ss and ff on commit 721700e, with the post-processor of cd72bbf at ss, doc/runs/switch-reset-in-lock.txt):

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Reference at the spine end after a three-cycle power-up reset | 32.47 ns | 32.59 ns | 32.38 ns | switch_powerup, at most 40 ns |
| Shortest pulse under pll_ctrl (power-up, stopped clock, ten disables, five resets) | 391.7 ps | 398.8 ps | 387.0 ps | switch_disable, at least 375 ps |
| Shortest pulse from a reset in lock until the reference is on the spine | 391.8 ps | 399.1 ps | 387.1 ps | switch_reset_in_lock, at least 375 ps |
| Stop of the PLL clock to the reference at the spine end | 92.2 ns | 92.4 ns | 92.1 ns | switch_stopped, at most 150 ns |
| Phases of the PLL clock at which en fell in a disable | 10 | 10 | 10 | |
| Phases of the PLL clock at which rst_n fell in lock | 5 | 5 | 5 | |

en falls about 0.35 ns after the first falling reference edge after the release. With only the first reference-side flop set by en low, the second, which samples on the falling edge, took it a cycle later and the power-up row read 42.47 ns at tt. en low with sel_pll low now sets both flops (doc/failures/switch-powerup-en-flop.md).

In each reset in lock sel_pll falls at once, the last PLL edge at the spine end comes 1.75 to 2.58 ns after rst_n falls, and the reference reaches it 21.3 to 22.1 ns after rst_n falls, before the release. en stays high through the reset and falls at the first falling reference edge after the release. With the planted skewed reset gate (`tests/cases/broken/switch_reset_skew.patch`, en low for 450 ps at the assertion of reset) the reset at 0.73 of a PLL period cuts a 300.3 ps pulse at tt and switch_reset_in_lock fails.

Both switches run in one transient of 2105 ns with a step ceiling of 12 ps and device bypass, which saves 12 to 19 % of the CPU time, moves the shortest pulse by at most 0.02 ps and leaves the other figures above unchanged (doc/runs/cut-swpump.txt). The five resets lengthen the run from 1710 ns and its CPU time at tt from 286 to 371 s. The bridges to pll_ctrl take their inputs at time points, so a coarser step moves the en falls and can merge two disable phases (doc/failures/switch-bench-coarse-step-phases.md).

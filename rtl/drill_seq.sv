// drill_seq: DRILL's start-up sequencer, calibration, acquisition, lock and loss-of-lock detection.
// Clocked by clk (= ref_clk, one cycle = one reference period T_ref = 25 ns at 40 MHz).
//
// What it sees of drill_core: up_ev / dn_ev, one-cycle events for each PFD pulse (three cycles late), and
// div_cnt, the running count of div_out edges (a few cycles late). Both are asynchronous signals made safe by
// drill_pulse_catch and drill_div_count. The only control voltage it knows is vmid (vc_mid = 1).
// nsel and band change only while ss_en = 0: the sub-sampling loop is never handed a new divider or band.
//
// Start-up (CTRL.start):
//  1. BIAS   en = 1, vc_mid = 1 for T_BIAS cycles: the bias and vctrl settle on vmid.
//  2. BS_*   band search: divider at N = 31 (nsel = 15), vctrl held at vmid; for each band 0..15 the div_out
//            edges in BS_WIN cycles are counted: cnt = f(band, vmid) BS_WIN / (31 f_ref), one count 9.7 MHz.
//            The order of the bands is not assumed.
//  3. TAB    for each channel N = 16..30 the band whose vmid frequency is nearest N f_ref (least
//            |31 cnt - BS_WIN N|), so that lock voltages sit near vmid. N = 16 takes the nearest band whose
//            count is not above it (band 0 if there is none): its divided edge can only be moved later (nsel = 0
//            is the shortest modulus), so its injection (below) must raise the ring's frequency from vmid.
//  4. CAL    each channel in turn is acquired by the FLL in its band (as below, without an injection). A
//            channel whose FLL is not quiet within FLL_TIMEOUT is tried in the next band by count in the
//            direction that the PFD pulled (more up pulses: a faster band), at most ALT_TRIES other bands; if
//            none reaches it the channel has no band (table entry invalid, STATUS.cal_fail).
//            The first channel N acquired in each band measures the band's loop gain for the pulser trim
//            (KICK): with the FLL locked and quiet, the divider's phase is stepped by M = (N + 1) / 3 VCO
//            periods (nsel's lowest bit flipped for M cycles with the FLL pump off: a step of about T_ref / 3
//            whatever the channel), and the FLL takes it out again. Each up or dn pulse of width w moves the
//            divided edge back by K_vco I_cp R w / f_vco (the pump's step on R), so the error falls by a share
//            g = K_vco I_cp R / (N f_ref) a cycle: the first run of cycles with a pulse (the proportional
//            path's work; the integral path's overshoot that follows is set by R C1, not by K_vco) lasts about
//            ln(step / narrowest pulse) / g and grows as N / (K_vco R I_cp). Two kicks, KICK_SETTLE quiet
//            cycles apart, are summed. The sub-sampling loop's bandwidth is about kpd R K_vco / (f_cal T_ref)
//            (Sub-Sampling PLL Techniques, section IV; DRILL architecture, loop gain), so the kpd that holds it
//            rises with the count and falls as N: drill_trim_map gives the trim from the count and N (design
//            constants fitted at the typical corner, benches/logic/trim_constants.py). A kick that does not
//            settle in KICK_TIMEOUT gives the band TRIM_DEFAULT and STATUS.trim_fail (the fallback).
//            Then each channel's injection (INJ, below) is found: SAR_BITS trials of the use's own sequence
//            (PRESET; INJ of the trial's size; KT), bit by bit from 32 periods down, keep the largest size that
//            falls short; then a last trial of that size plus one: if it falls short too it is taken; if it
//            holds the quiet run, the handover check follows (KPRB): passed, the size plus one, else the size
//            (a shortfall of less than a period, which the FLL holds on the edge, aligns and checks toward);
//            if it goes past, the size. N = 16 takes the size plus one unless that falls short (the edge of
//            its last pulses, the late one, must be left by the drift: it cannot align off it).
//            KT: the trial fell short if the FLL's pulses of the injection's sign go on (no quiet cycle in
//            KT_WAIT cycles) or come back within the quiet run that the handover needs (FLL_QUIET, FLL_QUIET_16
//            at N = 16) after the first quiet cycle; a pulse of the other sign means it went past. The sizes
//            found are 2..32 periods in bench model's gains; the search makes the cold start about 400 us
//            (200 us without it).
//  5. RUN    the channel of CHAN is acquired. A channel without a band: NOBAND, STATUS.chan_fault.
//
// Acquisition of channel N (after calibration, after a hop, after a loss of lock): band and trim from the
// tables, never a band search. PRESET (vc_mid = 1, T_PRESET cycles) after a hop, when the band changes or after
// a loss of lock, with the FLL pump on: its proportional kick holds the divider's phase on the ring's (the
// preset takes its charge), so that the phase at the preset's end follows the new channel rather than the old
// one. T_PRESET = 40 leaves e^-4.8 (0.85 %) of the old vctrl's offset from vmid at ss_hot's preset time
// constant (209 ns in bench model's gains), under a period of the injection. The end still depends on the
// channel before in one way: the sign of the preset's last pulses (from a faster setting, dn pulses and the
// phase at the zone's far edge; from a slower one, up pulses). A channel whose stored injection is 0 (26 at
// ss_hot: band 14 on vmid 0.8..2.2 MHz below 1040 MHz, and a trial of 1 overshoots, since the single steps
// that look for the edge run about three periods past it while the PFD's pulses reach the logic three cycles
// late) then waits for the phase to cross the zone, fails its first handover check and takes a second FLL
// run: 4.8..7.9 us into channel 26 at ss_hot, 6.4..6.7 us into 25 at tt from two channels, against 3.3 us for
// the others (bench model's hop between every two channels; the row hop_time is open on it).
// INJ: the FLL alone would take the ring from vmid (up to 8 % off N f_ref) at the pace of its R C1 (0.6..1.1 us
// in bench model's gains, 2..4 us from vmid); instead the divided edge is stepped by the channel's stored count
// of VCO periods, INJ_STEP a cycle (one less at N = 16, where INJ_STEP let the PFD's lag pass half a reference
// period at ss_hot and the count lose its monotony), earlier (dn pulses) or later (up pulses), with the FLL
// pump on: every period that the FLL takes out moves the ring's frequency by about 1 / (R C1) (the charge of
// the pulses that take out one period through R ends on C1), whatever the band, and what the FLL's own pull
// adds meanwhile is in the count, found by the same sequence in calibration. If the preset left no pulse of
// the injection's sign (the phase inside the zone), single steps that way come first until its pulses come
// (at most INJ_SEEK), so the count starts from the edge. FLL-only mode (CTRL.mode or the fallback) takes no
// injection. Then FLL (fll_en = 1) until the PFD has been quiet FLL_QUIET = 28 cycles, then the handover
// check (PRB).
// A quiet run alone bounds the frequency error only by the zone's width, 2 t_dz / (k T_ref) (k = 28: 4e-3 at
// t_dz = 1.5 ns, 5.1 MHz at 1200 MHz), wider than the sampler's capture range (1.2..1.8 MHz over the channels
// at the calibrated trims, 2.1..3.3 MHz at the handover's boosted trims, in bench model's gains; design
// failure note: handover frequency check). The check measures the drift against one VCO period instead: the
// run starts next to a known edge E of the zone (the edge of the last pulses, the phase just inside it; or,
// after an alignment, one period off it, two after the extra step), so with the FLL pump off the divider's phase is stepped toward E one period at a time (as in ALIGN)
// and read ALIGN_OBS cycles after each step: E's pulses at step prb_m (one, or two after the extra step) and
// not before mean the phase moved less than one period T_vco = T_ref / N in the run, so |f - N f_ref| <
// f_ref / k whatever N: 1.43 MHz for k = 28, inside the boosted capture range (2.14 MHz at least, ff_cold
// N = 17). After an alignment the run may begin up to one narrowest correction more than the move off E (its
// last pulse had put the phase inside), so there one step more is taken when step prb_m finds none: E's
// pulses there still mean less than a period and that correction of drift. The divider is then walked back
// into the zone (one period, two from 1040 MHz: the phase lies less than one period off E, or one to two from
// 1040 MHz) and HAND follows. No pulse at step prb_m: the
// phase drifts away from E faster than that; it is stepped PUSH_STEPS more periods across the zone (two from
// 1040 MHz) so that the FLL meets the far edge at once instead of after a slow crawl, and the FLL goes on.
// Pulses before step prb_m, or on the other edge: the FLL goes on. N = 16 cannot move its divided edge
// earlier (nsel = 0 is the shortest modulus) and has no probe: it is handed over after FLL_QUIET_16 = 56
// quiet cycles, the zone's bound, 2 t_dz N f_ref^2 / 56 = 1.37 MHz at t_dz = 1.5 ns (1.8 MHz at ss_hot's
// 1.99 ns, 1.09 MHz at ff_cold's 1.2 ns), inside its boosted capture range (2.07..2.38 MHz). After a failed
// sub-sampling lock the next attempts wait for twice the quiet cycles (half the bound); after SS_TRIES failed
// ones FLL-only mode is taken. The capture ranges here are the model's (capture_range_hz) at the lock points
// and trims that the logic chose in bench model's gains.
//   ALIGN (inside FLL): the FLL settles on an edge of its dead zone, where its narrowest pulses keep it, and
//   may stay there long before it has been quiet FLL_QUIET cycles. When the last 8 cycles hold 2..4 pulses, none in
//   consecutive cycles, and the last 16 pulses of one sign only (or a pulse comes on the edge of the last one
//   SPARSE_Q quiet cycles or more after it, as that one did after the one before: a drift too slow for its
//   pulses to bunch, after an injection that fell just short), the FLL pump is switched off (vctrl holds,
//   the frequency with it) and the divider's phase is moved into the dead zone by whole VCO periods, away
//   from the edge whose pulses those were: nsel's lowest bit flipped for one cycle (one cell of the 2/3
//   chain swallows one period more or less: N + 1 for an even N, which moves the divided edge later and so
//   takes out dn pulses; N - 1 for an odd N, which takes out up pulses), or for the other sign a reverse step
//   of single-bit changes: bit k >= 1 of nsel flipped for one cycle (N - 2^k for an even N, whose bit k is
//   set; N + 2^k for an odd N, whose bit k is clear), then the lowest bit for 2^k - 1 cycles, one period the
//   other way in 2^k cycles. N = 16 has no such bit and goes the long way round (the lowest bit for N - 1
//   cycles, then single steps, until the lag passes a reference period and the PFD slips one: one period
//   earlier in the PFD's count). After each move ALIGN_OBS cycles show where the phase is. At 1040 MHz and
//   above (a VCO period shorter than the dead zone) the move is made once more after the first quiet
//   observation, off the zone's edge. The FLL pump then comes back on and counts its quiet cycles (the
//   observation's last 4 among them). nsel leaves drill_ctrl half a cycle after these decisions
//   (drill_ctrl), so that each cycle of a changed modulus is read by exactly one period of the divider.
//   normal mode: PRB (the handover check above), HAND (fll_en = 0, ss_en = 1, SS_SETTLE cycles), ALIGN again,
//   QUAL, LOCK; FLL-only mode (CTRL.mode, or the fallback): FQUAL, LOCKF, with the FLL kept on.
//   Trim boost: from the edge on which ss_en rises the pulser trim is TRIM_BOOST codes above the band's (at
//   most 15) for BOOST_CYC cycles, the last 64 of them one code less every 8 cycles: the detector's gain is
//   1.9..2.5 times larger, so the capture range at handover is 2.1..3.3 MHz instead of 1.2..1.8 (bench model's
//   gains), and the pull-in's tail, whose phase error falls with the loop gain, settles sooner; one step of
//   the boost's end at once let the sub-sampling lock's sampling errors jump by more than LOCK_PP_S (the
//   model's 5 ps) at ss_hot, its steps down of one code did not. A loss of lock or a failed handover ends it.
//   The trim override (TRIM register) is not boosted.
//
// After sub-sampling lock the divider keeps a fixed phase offset against ref_clk, up to the dead zone plus
// half a VCO period (the sampler pulls the ring by up to half a period from where the FLL left it), so the
// PFD may give a pulse of one sign in every cycle though the loop holds. That offset is taken out before the
// lock is judged: ALIGN after handover moves the divider's phase into the dead zone as in the FLL, the
// sampler paused (ss_en = 0) from the cycle before each change of nsel to the cycle after it (the ring runs
// on at its locked frequency on the held vctrl for those few cycles; nsel never changes under the sampler),
// and taken back. Then a pulse means that the phase has moved. QUAL: QUAL_WIN = 256 cycles with at most
// QUAL_SLACK cycles with a pulse, never both signs, and exactly QUAL_WIN div_out edges (+-1 for the
// counting): the loop holds phase on harmonic N (a neighbouring harmonic gives 256 (1 +- 1/N), 8 edges or
// more away; a phase that drifts at 0.044 % or more leaves the 2 t_dz wide zone within the window). The
// window is long for a loop that does not hold: a sampler too weak for the leak lets the frequency ramp, and
// the divided phase then crosses the zone without a pulse only while the ramp is slow; with the 7 us from
// handover to the end of QUAL, any ramp that would reach 0.1 % before the phase leaves the zone (a rate below
// 1e-6 / (4 t_dz), 180 ppm a millisecond at t_dz = 1.4 ns) cannot have crossed it in the window, and one
// faster leaves it inside the window. Then lock = 1 and clk_en = 1 on the same edge (clk_en is a flip-flop:
// the tile clock's gate opens once, without a glitch). The sampler's pull-in to a steady phase takes 0.55..1.9 us
// with the trim boost over bench logic's hop plan (1.1..2.4 us at tt without it; longer than SS_SETTLE), so the
// phase that ALIGN put into the zone may still be carried off it: the
// first time in a handover that QUAL sees more than QUAL_SLACK cycles with pulses, all of one sign, it sends
// the divider back to ALIGN (sampler paused around each step) and QUAL starts again from nothing. Pulses of
// both signs, a second time, or no way into the zone count as a failed handover: the FLL takes over again
// where it stands (no preset) and hands over once more.
//
// Loss of lock (LOCK): pulses in LOL_MIN of the last 8 cycles (the phase has left the zone it was put in the
// middle of), a 128-cycle frequency count off by more than one edge, or the reference lost. In FLL-only lock
// (LOCKF) the FLL corrects the phase now and then: pulses in 3 cycles running, of both signs in 8, or in
// LOL_FLL_MIN of 8. FQUAL takes QUAL_WIN cycles with the count exact, pulses of one sign in at most
// FQ_PULSES cycles and never three running (the FLL holding the phase on its edge against the leak). On a
// loss of lock lock and clk_en fall, lol (STATUS, lol_irq) is set and stays until cleared, and acquisition
// starts again in the stored band (PRESET, FLL ...). After SS_TRIES failed handovers or losses in a row
// without SS_STABLE locked cycles between, the channel falls back to FLL-only mode (STATUS.fll_only) until
// the next hop or start.
//
// Lost reference: clk stops, so drill_ref_watch (on div_out) drops lock and clk_en and raises lol_irq at once
// through drill_ctrl's output gates; when the reference comes back this sequencer sees ref_lost, sets lol on
// one edge (lock_q still high, so lol_irq does not dip) and clears lock_q on the next, then re-acquires.
module drill_seq (
    input  logic       clk,
    input  logic       rst_n,
    // register port
    input  logic       start,        // a write of CTRL.start, this cycle: calibrate and acquire
    input  logic       reacquire,    // a write of a new channel (hop) or mode, this cycle
    input  logic [4:0] chan_req,     // 16..30
    input  logic [4:0] chan_next,    // the channel being written (with reacquire)
    input  logic       mode_fll,     // 1: FLL-only mode
    input  logic       lol_clr,      // clear the sticky loss-of-lock flag
    // from drill_core, made synchronous
    input  logic       up_ev,
    input  logic       dn_ev,
    input  logic [9:0] div_cnt,
    input  logic       ref_lost_s,
    // to drill_core
    output logic [3:0] band,
    output logic [3:0] nsel,
    output logic [3:0] trim_cal,     // the trim table's entry of the band in use (boosted after a handover)
    output logic       en,
    output logic       vc_mid,
    output logic       fll_en,
    output logic       ss_en,
    output logic       lock_q,
    output logic       clk_en_q,
    output logic       lol_q,
    output logic       ref_ack,
    // status
    output logic       cal_done,
    output logic       cal_busy,
    output logic       cal_fail,
    output logic       trim_fail,
    output logic       fll_only,
    output logic       chan_fault,
    output logic [4:0] state_code,
    output logic [7:0] lol_count,
    output logic [3:0] unbanded,
    output logic [3:0] trim_fails,
    // table reads (index: channel 16..30 for the band table, band 0..15 for the others)
    input  logic [4:0] rd_idx,
    output logic [7:0] rd_band,      // [7] valid, [3:0] band
    output logic [7:0] rd_trim,      // [7] default taken, [6] measured, [3:0] trim
    output logic [7:0] rd_cnt,       // band search count
    output logic [7:0] rd_tcnt,      // kick count
    output logic [7:0] rd_inj        // [7] dn, [6:0] periods: the stored injection of channel 16..30
);
    // ---- design constants (cycles of the reference, 25 ns each at 40 MHz) ----
    localparam int T_BIAS       = 128;   // 3.2 us: bias start-up and vctrl onto vmid
    localparam int BS_SETTLE    = 16;    // 0.4 us: after a band change, before counting
    localparam int BS_WIN       = 128;   // 3.2 us count window: one count = 31 f_ref / 128 = 9.7 MHz
    localparam logic [3:0] BS_NSEL = 4'd15;  // N = 31 in band search
    localparam int T_PRESET     = 40;    // 1.0 us: vctrl onto vmid through the preset switch (FLL pump on)
    localparam int FLL_QUIET    = 28;    // quiet PFD cycles before the handover check (its bound: f_ref / 28)
    localparam int FLL_QUIET_16 = 56;    // N = 16, without a check: the zone's bound (see the header)
    localparam int FLL_QUIET_CAL = 64;   // in calibration (the band's FLL lock before its kicks)
    localparam int FLL_TIMEOUT  = 1024;  // 25.6 us: FLL acquisition gives up (a slow band's whole range)
    localparam int ALT_TRIES    = 2;     // other bands tried for a channel in calibration
    localparam int AL_TRIES     = 2;     // alignments in one FLL acquisition
    localparam int AL_START     = 16;    // FLL cycles before the first alignment
    localparam int ALIGN_OBS    = 8;     // cycles after an alignment step; pulses read in the last 4
    localparam int ALIGN_MAX    = 6;     // steps in one alignment
    localparam logic [4:0] ALIGN_EXTRA_N = 5'd26;  // channels from 1040 MHz: one step more
    localparam int KICKS        = 2;     // kicks a band, their counts summed
    localparam int KICK_SETTLE  = 24;    // quiet cycles between kicks
    localparam int KICK_TIMEOUT = 256;
    localparam logic [3:0] TRIM_DEFAULT = 4'd4;  // the fallback trim (a middle band at the typical corner)
    localparam int PUSH_STEPS   = 1;     // periods across the zone after a failed handover check (2 from 1040 MHz)
    localparam int SS_SETTLE    = 12;    // 0.3 us before the alignment after handover (the sampler's pull-in to a
                                         // steady phase takes 0.55..1.9 us with the boost: see the handover note)
    localparam int QUAL_WIN     = 256;   // lock qualification window (6.4 us; see the header)
    localparam int QUAL_SLACK   = 2;     // cycles with a pulse allowed in it
    localparam int CNT_WIN      = 128;   // frequency count window while locked
    localparam int LOL_MIN      = 3;     // cycles with a pulse in the last 8: loss of sub-sampling lock
    localparam int LOL_FLL_MIN  = 5;     // pulses in the last 8 cycles: loss of FLL-only lock
    localparam int SS_TRIES     = 3;     // failed handovers or losses of sub-sampling lock before FLL-only
    localparam int RUN_TRIES    = 2;     // failed FLL acquisitions of the channel before FAIL
    localparam int SS_STABLE    = 4096;  // locked cycles after which a loss counts as the first again
    localparam int FQ_RESTARTS  = 32;    // FLL-only qualification windows that fail before FAIL
    localparam int FQ_PULSES    = 64;    // FLL-only: cycles with a pulse allowed in QUAL_WIN
    localparam int INJ_STEP     = 3;     // periods of the divider's phase a cycle in an injection
    localparam logic [4:0] INJ_STEP_N = 5'd17;  // channels below: one period a cycle less
    localparam int INJ_SEEK     = 8;     // single steps at most to find the injection's edge
    localparam int SAR_BITS     = 6;     // injection sizes 0..63 periods, found bit by bit in calibration
    localparam int KT_WAIT      = 32;    // injection test: cycles for the first quiet cycle
    localparam int TRIM_BOOST   = 8;     // trim codes added from handover for BOOST_CYC cycles (at most 15)
    localparam int BOOST_CYC    = 96;    // (its last 64 cycles step the boost down one code every 8: boost_add)
    localparam int SPARSE_Q     = 6;     // quiet cycles before a lone pulse on the same edge (see sparse_edge)

    typedef enum logic [4:0] {
        ST_IDLE    = 5'd0,
        ST_BIAS    = 5'd1,
        ST_BS_SET  = 5'd2,
        ST_BS_CNT  = 5'd3,
        ST_TAB     = 5'd4,
        ST_CAL_CH  = 5'd5,   // start calibrating channel ch
        ST_PRESET  = 5'd6,
        ST_FLL     = 5'd7,
        ST_ALT     = 5'd8,   // calibration: look for the next band in a direction
        ST_KHOLD   = 5'd9,   // kick: the divider's phase step
        ST_KMEAS   = 5'd10,  // kick: the FLL takes it out (its first run of pulses is counted)
        ST_CAL_ADV = 5'd11,
        ST_RUN     = 5'd12,  // start acquiring the channel of CHAN
        ST_AL_OBS  = 5'd13,
        ST_AL_STEP = 5'd14,
        ST_HAND    = 5'd15,
        ST_QUAL    = 5'd16,
        ST_LOCK    = 5'd17,
        ST_FQUAL   = 5'd18,
        ST_LOCKF   = 5'd19,
        ST_LOL_REF = 5'd20,  // lost reference: lol set, lock_q cleared on the next edge
        ST_SSFAIL  = 5'd21,
        ST_NOBAND  = 5'd22,
        ST_FAIL    = 5'd23,
        ST_KSETTLE = 5'd24,  // kick: the FLL settles before the next kick
        ST_AL_PRE  = 5'd25,  // alignment after handover: the sampler paused before the step
        ST_AL_POST = 5'd26,  // and taken back after it
        ST_PRB     = 5'd27,  // handover check: the divider's phase probed toward the edge of the last pulses
        ST_INJ     = 5'd28,  // injection: the divider's phase stepped by the channel's stored count, FLL pump on
        ST_KT      = 5'd29,  // calibration: the test of one injection size
        ST_KPRB    = 5'd30   // calibration: the handover check after the last trial
    } state_t;

    state_t      st;
    logic        ctx_cal;            // acquisition for calibration (1) or for use (0)
    logic [15:0] tmr;                // time in the present state (or step of it)
    logic [15:0] acq_tmr;            // time in this FLL acquisition
    logic [7:0]  quiet;
    logic [7:0]  quiet_need;         // quiet cycles less one: FLL_QUIET (FLL_QUIET_16 at N = 16), twice after a
                                     // failed handover; FLL_QUIET_CAL in calibration
    logic [7:0]  kcount;             // kick: cycles with a pulse in the first run, summed over the kicks
    logic [1:0]  kicks;              // kicks done
    logic [8:0]  n_up, n_dn;         // qualification: cycles with up, with dn
    logic signed [9:0] pull;         // up cycles less dn cycles in FLL acquisition
    logic [4:0]  ch;                 // channel in hand, 16..30
    logic [3:0]  bidx;               // band index of band search and of the table pass
    logic [3:0]  cur_band;
    logic [3:0]  nsel_q;
    logic [9:0]  cnt_start;
    logic [12:0] best_err;
    logic [3:0]  best_band;
    logic        best_any;
    logic [1:0]  tries;
    logic        alt_up;             // ST_ALT looks for a faster band
    logic [1:0]  ss_fails;
    logic [1:0]  run_fails;
    logic [5:0]  fq_restarts;        // FLL-only qualification windows that failed
    logic        fll_fb;             // FLL-only fallback taken for this channel
    logic        force_preset;
    logic [15:0] phist, uhist, dhist;  // pulses (any, up, dn) in the last 16 cycles
    logic [2:0]  al_steps;
    logic [1:0]  al_tries;
    logic        al_extra;           // the extra step (off the zone's edge) has been taken
    logic        al_ss;              // aligning after handover (the sampler pauses around each step)
    logic        al_far;             // the long way round taken: single steps from now on
    logic        al_unit;            // the last move was one period (a single or a reverse step)
    logic [3:0]  al_next;            // the modulus that the next step starts with
    logic        al_up, al_dn;
    logic [5:0]  al_hold;            // cycles of an alignment step
    logic [12:0] stable;
    logic        ref_seen;           // ref_lost_s a cycle ago (its rising edge is the event)
    logic        ack_q;              // handshake answer, given once lock_q is low
    logic        e_up;               // the edge of the last pulses before the quiet run: up (late) or dn (early)
    logic        e_valid;            // e_up is known, and the run started next to that edge
    logic        seek_step;          // ST_FLL: the divider's phase steps by one VCO period in this reference cycle
    logic [1:0]  prb_m;              // periods from that edge at the start of the run (1, or 2 after the extra step)
    logic        prb_x;              // the run began after an alignment's move off the edge (see ST_PRB)
    logic        prb_ext;            // the check has taken its one step more
    logic [1:0]  prb_j;              // probe steps taken toward the edge
    logic [1:0]  prb_w;              // steps of the walk back still to make
    logic        prb_on, prb_back;   // probing; walking back
    logic        prb_push;           // the walk goes on across the zone, to the far edge (a failed probe)
    logic        q_again;            // QUAL has sent the divider back to alignment once in this handover
    logic [6:0]  inj_left;           // periods of the injection still to make
    logic        inj_go;             // the injection's edge has been found (its pulses come)
    logic [3:0]  inj_seek;           // single steps taken to find it
    logic        inj_dn;             // the injection moves the divided edge earlier (dn pulses: the ring slows)
    logic        pre_up;             // the last pulse in the preset was up
    logic        sar_on;             // calibration: the injection size is being found
    logic        sar_first;          // its first trial (the direction is taken from the preset's pulses)
    logic        sar_dn;             // its direction
    logic [2:0]  sar_bit;            // the bit on trial
    logic [6:0]  sar_acc;            // the largest size found to fall short so far
    logic        kt_q;               // injection test: the first quiet cycle has come
    logic        sar_fin;            // the last trial: the search's size plus one, with the handover check
    logic        kp_hit;             // that check: pulses of the injection's edge seen
    logic [7:0]  boost_tmr;          // cycles of the trim boost left
    logic        gap_ok;             // the last pulse came SPARSE_Q quiet cycles or more after one on its edge

    logic [7:0]  cnt_tab   [16];     // band search counts
    logic [3:0]  band_tab  [15];     // channel 16..30 -> band
    logic        band_ok   [15];
    logic [3:0]  trim_tab  [16];
    logic        trim_meas [16];
    logic        trim_dflt [16];
    logic [7:0]  tcnt_tab  [16];
    logic [7:0]  inj_tab   [15];     // channel 16..30 -> injection: [7] dn, [6:0] periods

    logic        pulse;
    logic [15:0] phist_next, uhist_next, dhist_next;
    logic [3:0]  np8, nu8, nd8;      // pulses, up, dn in the last 8 cycles with this one
    logic [4:0]  np16, nu16, nd16;   // and in the last 16
    logic [9:0]  win_edges;
    logic        win_ok;
    logic [12:0] tab_err;
    logic [3:0]  trim_new;
    logic [3:0]  ch_off;             // ch - 16
    logic [3:0]  ch_idx;             // index of channel ch in the band table
    logic        mode_eff;
    logic [5:0]  kick_m;             // VCO periods of the kick: (N + 1) / 3

    assign pulse      = up_ev | dn_ev;
    assign phist_next = {phist[14:0], pulse};
    assign uhist_next = {uhist[14:0], up_ev};
    assign dhist_next = {dhist[14:0], dn_ev};
    assign win_edges  = div_cnt - cnt_start;
    assign win_ok     = (st == ST_QUAL || st == ST_FQUAL)
                      ? ((win_edges >= 10'(QUAL_WIN - 1)) && (win_edges <= 10'(QUAL_WIN + 1)))
                      : ((win_edges >= 10'(CNT_WIN - 1)) && (win_edges <= 10'(CNT_WIN + 1)));
    assign ch_off     = 4'(ch - 5'd16);
    assign ch_idx     = 4'(ch - 5'd16);
    assign mode_eff   = mode_fll | fll_fb;
    assign quiet_need = ctx_cal ? 8'(FLL_QUIET_CAL - 1) : (ch == 5'd16) ? ((ss_fails == 2'd0) ? 8'(FLL_QUIET_16 - 1) : 8'(2 * FLL_QUIET_16 - 1))
                                      : ((ss_fails == 2'd0) ? 8'(FLL_QUIET - 1) : 8'(2 * FLL_QUIET - 1));
    assign kick_m     = 6'((ch + 5'd1) / 5'd3);

    always_comb begin
        np8 = '0;
        nu8 = '0;
        nd8 = '0;
        for (int k = 0; k < 8; k++) begin
            np8 = np8 + {3'b000, phist_next[k]};
            nu8 = nu8 + {3'b000, uhist_next[k]};
            nd8 = nd8 + {3'b000, dhist_next[k]};
        end
        np16 = {1'b0, np8};
        nu16 = {1'b0, nu8};
        nd16 = {1'b0, nd8};
        for (int k = 8; k < 16; k++) begin
            np16 = np16 + {4'b0000, phist_next[k]};
            nu16 = nu16 + {4'b0000, uhist_next[k]};
            nd16 = nd16 + {4'b0000, dhist_next[k]};
        end
    end

    // |31 cnt - BS_WIN N| for the band bidx and the channel ch (BS_WIN = 128: a shift)
    always_comb begin
        logic [12:0] f_band, f_chan;
        f_band  = {cnt_tab[bidx], 5'b00000} - {5'b00000, cnt_tab[bidx]};
        f_chan  = {1'b0, ch, 7'b0000000};
        tab_err = (f_band > f_chan) ? (f_band - f_chan) : (f_chan - f_band);
        if (ch == 5'd16 && f_band > f_chan) tab_err = '1;   // N = 16: a band below it, if any (see TAB)
    end

    // one band a cycle in the table pass: the nearest so far, with this band
    logic [12:0] e_min;
    logic [3:0]  b_min;
    always_comb begin
        e_min = best_err;
        b_min = best_band;
        if (!best_any || tab_err < best_err) begin
            e_min = tab_err;
            b_min = bidx;
        end
    end

    // the next band by count above (alt_up) or below cur_band's: is bidx beyond it, and nearer than the best
    logic alt_beyond, alt_better, alt_take;
    assign alt_beyond = alt_up ? (cnt_tab[bidx] > cnt_tab[cur_band]) : (cnt_tab[bidx] < cnt_tab[cur_band]);
    assign alt_better = alt_up ? (cnt_tab[bidx] < cnt_tab[best_band]) : (cnt_tab[bidx] > cnt_tab[best_band]);
    assign alt_take   = alt_beyond && (!best_any || alt_better);

    // alignment: the pulses of an observation, and the sign that one step of the divider takes out
    logic seen_up, seen_dn, fav_up;
    assign seen_up = al_up | up_ev;
    assign seen_dn = al_dn | dn_ev;
    assign fav_up  = ch[0];          // odd N: N - 1 moves the edge earlier, which takes out up pulses


    // the reverse step: the lowest bit k >= 1 of nsel that is set (even N: flipping it gives N - 2^k) or clear
    // (odd N: N + 2^k); rev_bit = 2^k. N = 16 has none.
    logic [3:0] rev_bit;
    logic       rev_ok;
    logic [3:0] rev_want;
    assign rev_want = ch_off ^ {4{ch_off[0]}};
    assign rev_bit = rev_want[1] ? 4'd2 : rev_want[2] ? 4'd4 : rev_want[3] ? 4'd8 : 4'd0;
    assign rev_ok = (rev_bit != 4'd0);

    // the handover check's moves of one VCO period: toward the edge of the last pulses (tw_*: later for the up
    // edge, earlier for the dn edge) and away from it (aw_*). A single step moves an even N later and an odd N
    // earlier; the other way is a reverse step, or for N = 16 the lowest bit for N - 1 cycles (N - 1 periods
    // later, one earlier modulo the divided period).
    logic       tw_single, aw_single;
    logic [3:0] tw_next, aw_next;
    logic [5:0] tw_hold, aw_hold;
    assign tw_single = (e_up != ch[0]);
    assign aw_single = !tw_single;
    assign tw_next   = (tw_single || !rev_ok) ? (ch_off ^ 4'd1) : (ch_off ^ rev_bit);
    assign aw_next   = (aw_single || !rev_ok) ? (ch_off ^ 4'd1) : (ch_off ^ rev_bit);
    assign tw_hold   = tw_single ? 6'd1 : rev_ok ? 6'(rev_bit) : 6'(ch - 5'd1);
    assign aw_hold   = aw_single ? 6'd1 : rev_ok ? 6'(rev_bit) : 6'(ch - 5'd1);
    // the same move toward the edge of an injection's pulses (dn injection: the dn edge), for ST_KPRB
    logic       tw_single_k;
    logic [3:0] tw_next_k;
    logic [5:0] tw_hold_k;
    assign tw_single_k = (inj_dn == ch[0]);
    assign tw_next_k   = (tw_single_k || !rev_ok) ? (ch_off ^ 4'd1) : (ch_off ^ rev_bit);
    assign tw_hold_k   = tw_single_k ? 6'd1 : rev_ok ? 6'(rev_bit) : 6'(ch - 5'd1);
    logic hit_e, hit_o;              // probe: pulses on that edge, on the other
    assign hit_e = e_up ? seen_up : seen_dn;
    assign hit_o = e_up ? seen_dn : seen_up;

    // the FLL has settled on its dead zone's edge, where its narrowest pulses come between quiet cycles: in
    // the last 8 cycles 2..4 pulses and never two running, all of one sign in the last 16 (its slewing gives
    // a pulse every cycle, a slew that crosses the zone gives runs of both signs, and a lone pulse after
    // many quiet cycles is a phase drifting through the zone, not held on its edge)
    logic fll_edge;
    assign fll_edge = (np8 >= 4'd2) && (np8 <= 4'd4) && ((phist_next[7:0] & (phist_next[7:0] >> 1)) == 8'h00) &&
                      ((nd16 == 0) || (nu16 == 0));
    // or it holds the phase on the edge of its last pulses with pulses SPARSE_Q quiet cycles apart or more: a
    // frequency error too small for its pulses to come in bunches, which it takes out only at the pace of
    // R C1 (after an injection that fell just short)
    logic sparse_edge;
    assign sparse_edge = e_valid && (up_ev != dn_ev) && (up_ev == e_up) && (quiet >= 8'(SPARSE_Q)) && gap_ok;

    // loss of lock in ST_LOCK / ST_LOCKF (other than the reference)
    logic lost;
    assign lost = ((st == ST_LOCK) && (np8 >= 4'(LOL_MIN))) ||
                  ((st == ST_LOCKF) && ((phist_next[2:0] == 3'b111) || (nu8 != 0 && nd8 != 0) || (np8 >= 4'(LOL_FLL_MIN)))) ||
                  ((tmr == 16'(CNT_WIN - 1)) && !win_ok);

    // qualification: a quiet PFD (at most QUAL_SLACK cycles with a pulse, never both signs)
    logic qual_ok;
    assign qual_ok = ({1'b0, n_up} + {1'b0, n_dn} <= 10'(QUAL_SLACK)) && (n_up == 0 || n_dn == 0);

    // the move an alignment step makes: a single step (the lowest bit flipped for one cycle) when that is the
    // way it moves the edge, or after the long way round; else a reverse step; else (N = 16) the long way
    logic       mv_single, mv_rev;
    logic [3:0] mv_next;
    logic [5:0] mv_hold;
    always_comb begin
        mv_single = (seen_up == fav_up) || al_far;
        mv_rev    = !mv_single && rev_ok;
        mv_next   = mv_single ? (ch_off ^ 4'd1) : mv_rev ? (ch_off ^ rev_bit) : (ch_off ^ 4'd1);
        mv_hold   = mv_single ? 6'd1 : mv_rev ? 6'(rev_bit) : 6'(ch - 5'd1);
    end

    drill_trim_map u_map (.count(kcount), .chan(ch), .trim(trim_new));

    // injection: the step of this cycle (at most INJ_STEP periods, what is left, and what nsel allows: N - 16
    // earlier, 31 - N later), and the size of a calibration trial
    logic [6:0] inj_room, inj_step, sar_try;
    always_comb begin
        inj_room = inj_dn ? {3'b000, ch_off} : {3'b000, 4'd15 - ch_off};
        inj_step = (ch < INJ_STEP_N) ? 7'(INJ_STEP - 1) : 7'(INJ_STEP);
        if (inj_room < inj_step) inj_step = inj_room;
        if (inj_left < inj_step) inj_step = inj_left;
        sar_try  = sar_fin ? ((sar_acc == 7'h7f) ? 7'h7f : 7'(sar_acc + 1'b1)) : (sar_acc | (7'd1 << sar_bit));
    end
    logic       kt_short;            // injection test: this trial fell short
    logic [6:0] kt_done_acc;
    logic       kt_same, kt_opp;     // a pulse of the injection's sign, of the other sign
    logic [7:0] kt_win;              // the test's quiet window: the quiet run that the channel's handover needs
    assign kt_win      = (ch == 5'd16) ? 8'(FLL_QUIET_16) : 8'(FLL_QUIET);
    assign kt_same     = inj_dn ? dn_ev : up_ev;
    assign kt_opp      = inj_dn ? up_ev : dn_ev;
    assign kt_short    = !kt_opp && ((!kt_q && pulse && tmr == 16'(KT_WAIT - 1)) || (kt_q && kt_same));
    assign kt_done_acc = kt_short ? sar_try : sar_acc;
    logic [7:0] inj_ch;              // the stored injection of channel ch
    assign inj_ch = inj_tab[ch_idx];

    // the trim boost after handover: TRIM_BOOST codes more, at most 15
    logic [3:0] trim_band;
    logic [3:0] boost_add;           // codes added: TRIM_BOOST, then one less every 8 cycles to 0
    assign trim_band = trim_tab[cur_band];
    assign boost_add = (boost_tmr[7:3] > 5'(TRIM_BOOST)) ? 4'(TRIM_BOOST) : boost_tmr[6:3];

    // ---- outputs of the tables ----
    assign band       = cur_band;
    assign nsel       = nsel_q;
    assign trim_cal   = (trim_band > 4'd15 - boost_add) ? 4'd15 : trim_band + boost_add;
    assign state_code = st;
    assign fll_only   = mode_eff;
    assign ref_ack    = ack_q;

    logic [3:0] rd_b;                // band index of a table read
    logic [3:0] rd_c;                // channel index (N - 16) of a table read
    assign rd_b = rd_idx[3:0];
    assign rd_c = 4'(rd_idx - 5'd16);

    always_comb begin
        rd_band = 8'h00;
        if (rd_idx >= 5'd16 && rd_idx <= 5'd30) rd_band = {band_ok[rd_c], 3'b000, band_tab[rd_c]};
        rd_trim = {trim_dflt[rd_b], trim_meas[rd_b], 2'b00, trim_tab[rd_b]};
        rd_cnt  = cnt_tab[rd_b];
        rd_tcnt = tcnt_tab[rd_b];
        rd_inj  = 8'h00;
        if (rd_idx >= 5'd16 && rd_idx <= 5'd30) rd_inj = inj_tab[rd_c];
    end

    always_comb begin
        unbanded   = '0;
        trim_fails = '0;
        for (int k = 0; k < 15; k++) unbanded = unbanded + {3'b000, ~band_ok[k]};
        for (int k = 0; k < 16; k++) trim_fails = trim_fails + {3'b000, trim_dflt[k]};
        if (!cal_done) unbanded = '0;
    end

    // ---- the sequencer ----
    // the FLL's acquisition counters started afresh (a preset's end, an injection's end, a failed handover)
    task automatic fll_restart();
        tmr      <= '0;
        acq_tmr  <= '0;
        quiet    <= '0;
        pull     <= '0;
        al_tries <= '0;
        e_valid  <= 1'b0;
    endtask

    // calibration: the band's trim is set; the channel's injection is found next, from the preset (ST_KT)
    task automatic sar_start();
        st        <= ST_PRESET;
        sar_on    <= 1'b1;
        sar_first <= 1'b1;
        sar_bit   <= 3'(SAR_BITS - 1);
        sar_acc   <= '0;
    endtask

    // calibration: a trim measurement that did not settle within KICK_TIMEOUT: the band takes TRIM_DEFAULT
    // (STATUS.trim_fail, TRIMTAB's default bit) and its channel's injection is found next
    task automatic trim_give_up();
        trim_tab[cur_band]  <= TRIM_DEFAULT;
        trim_meas[cur_band] <= 1'b1;
        trim_dflt[cur_band] <= 1'b1;
        tcnt_tab[cur_band]  <= kcount;
        trim_fail    <= 1'b1;
        force_preset <= 1'b1;
        tmr          <= '0;
        sar_start();
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st           <= ST_IDLE;
            ctx_cal      <= 1'b0;
            tmr          <= '0;
            acq_tmr      <= '0;
            quiet        <= '0;
            kcount       <= '0;
            kicks        <= '0;
            n_up         <= '0;
            n_dn         <= '0;
            pull         <= '0;
            ch           <= 5'd16;
            bidx         <= '0;
            cur_band     <= '0;
            nsel_q       <= '0;
            cnt_start    <= '0;
            best_err     <= '1;
            best_band    <= '0;
            best_any     <= 1'b0;
            tries        <= '0;
            alt_up       <= 1'b0;
            ss_fails     <= '0;
            run_fails    <= '0;
            fq_restarts  <= '0;
            fll_fb       <= 1'b0;
            force_preset <= 1'b1;
            phist        <= '0;
            uhist        <= '0;
            dhist        <= '0;
            al_steps     <= '0;
            al_tries     <= '0;
            al_extra     <= 1'b0;
            al_ss        <= 1'b0;
            al_far       <= 1'b0;
            al_unit      <= 1'b0;
            al_next      <= '0;
            al_up        <= 1'b0;
            al_dn        <= 1'b0;
            al_hold      <= '0;
            stable       <= '0;
            ref_seen     <= 1'b0;
            ack_q        <= 1'b0;
            e_up         <= 1'b0;
            e_valid      <= 1'b0;
            seek_step    <= 1'b0;
            prb_m        <= 2'd1;
            prb_x        <= 1'b0;
            prb_ext      <= 1'b0;
            prb_j        <= '0;
            prb_w        <= '0;
            prb_on       <= 1'b0;
            prb_back     <= 1'b0;
            prb_push     <= 1'b0;
            q_again      <= 1'b0;
            inj_left     <= '0;
            inj_go       <= 1'b0;
            inj_seek     <= '0;
            inj_dn       <= 1'b0;
            pre_up       <= 1'b0;
            sar_on       <= 1'b0;
            sar_first    <= 1'b0;
            sar_dn       <= 1'b0;
            sar_bit      <= '0;
            sar_acc      <= '0;
            kt_q         <= 1'b0;
            sar_fin      <= 1'b0;
            kp_hit       <= 1'b0;
            boost_tmr    <= '0;
            gap_ok       <= 1'b0;
            en           <= 1'b0;
            vc_mid       <= 1'b0;
            fll_en       <= 1'b0;
            ss_en        <= 1'b0;
            lock_q       <= 1'b0;
            clk_en_q     <= 1'b0;
            lol_q        <= 1'b0;
            cal_done     <= 1'b0;
            cal_busy     <= 1'b0;
            cal_fail     <= 1'b0;
            trim_fail    <= 1'b0;
            chan_fault   <= 1'b0;
            lol_count    <= '0;
            for (int k = 0; k < 16; k++) begin
                cnt_tab[k]   <= '0;
                trim_tab[k]  <= TRIM_DEFAULT;
                trim_meas[k] <= 1'b0;
                trim_dflt[k] <= 1'b0;
                tcnt_tab[k]  <= '0;
            end
            for (int k = 0; k < 15; k++) begin
                band_tab[k] <= '0;
                band_ok[k]  <= 1'b0;
                inj_tab[k]  <= '0;
            end
        end else begin
            tmr     <= tmr + 1'b1;
            acq_tmr <= acq_tmr + 1'b1;
            if (boost_tmr != 0) boost_tmr <= boost_tmr - 1'b1;
            phist   <= phist_next;
            uhist   <= uhist_next;
            dhist   <= dhist_next;
            if (lol_clr) lol_q <= 1'b0;
            // the reference-lost handshake: answered once lock_q is low, so that ref_lost (which holds the
            // outputs lock and clk_en low) falls only after lock_q has
            ref_seen <= ref_lost_s;
            ack_q    <= ref_lost_s & ~lock_q;

            if (start) begin
                // calibrate from the beginning; every table entry is found again
                st         <= ST_BIAS;
                tmr        <= '0;
                en         <= 1'b1;
                vc_mid     <= 1'b1;
                fll_en     <= 1'b0;
                ss_en      <= 1'b0;
                lock_q     <= 1'b0;
                clk_en_q   <= 1'b0;
                nsel_q     <= BS_NSEL;
                cur_band   <= '0;
                cal_done   <= 1'b0;
                cal_busy   <= 1'b1;
                cal_fail   <= 1'b0;
                trim_fail  <= 1'b0;
                chan_fault <= 1'b0;
                fll_fb     <= 1'b0;
                ss_fails   <= '0;
                run_fails  <= '0;
                force_preset <= 1'b1;
                for (int k = 0; k < 16; k++) begin
                    trim_tab[k]  <= TRIM_DEFAULT;
                    trim_meas[k] <= 1'b0;
                    trim_dflt[k] <= 1'b0;
                    tcnt_tab[k]  <= '0;
                end
                for (int k = 0; k < 15; k++) begin
                    band_ok[k] <= 1'b0;
                    inj_tab[k] <= '0;
                end
                sar_on    <= 1'b0;
                sar_fin   <= 1'b0;
                boost_tmr <= '0;
            end else if (reacquire && cal_done) begin
                // a hop (or a new mode): the stored band and trim, no band search
                st         <= ST_RUN;
                ch         <= chan_next;
                lock_q     <= 1'b0;
                clk_en_q   <= 1'b0;
                ss_en      <= 1'b0;
                fll_en     <= 1'b0;
                fll_fb     <= 1'b0;
                ss_fails   <= '0;
                run_fails  <= '0;
                chan_fault <= 1'b0;
                boost_tmr  <= '0;
                if (chan_next != ch) force_preset <= 1'b1;   // a hop: from the preset, where the injection counts
            end else begin
                case (st)
                ST_IDLE: begin
                    en     <= 1'b0;
                    vc_mid <= 1'b0;
                end

                ST_BIAS: begin
                    if (tmr == 16'(T_BIAS - 1)) begin
                        st   <= ST_BS_SET;
                        bidx <= '0;
                        tmr  <= '0;
                    end
                end

                ST_BS_SET: begin
                    cur_band <= bidx;
                    if (tmr == 16'(BS_SETTLE - 1)) begin
                        st        <= ST_BS_CNT;
                        cnt_start <= div_cnt;
                        tmr       <= '0;
                    end
                end

                ST_BS_CNT: begin
                    if (tmr == 16'(BS_WIN - 1)) begin
                        // div_cnt now is BS_WIN cycles after cnt_start was taken
                        cnt_tab[bidx] <= (win_edges > 10'd255) ? 8'd255 : win_edges[7:0];
                        tmr <= '0;
                        if (bidx == 4'd15) begin
                            st       <= ST_TAB;
                            bidx     <= '0;
                            ch       <= 5'd16;
                            best_any <= 1'b0;
                        end else begin
                            st   <= ST_BS_SET;
                            bidx <= bidx + 1'b1;
                        end
                    end
                end

                ST_TAB: begin
                    // one band a cycle for the channel ch
                    best_err  <= e_min;
                    best_band <= b_min;
                    best_any  <= 1'b1;
                    if (bidx == 4'd15) begin
                        band_tab[ch_idx] <= b_min;
                        best_any <= 1'b0;
                        bidx     <= '0;
                        if (ch == 5'd30) begin
                            st      <= ST_CAL_CH;
                            ch      <= 5'd16;
                            ctx_cal <= 1'b1;
                        end else begin
                            ch <= ch + 1'b1;
                        end
                    end else begin
                        bidx <= bidx + 1'b1;
                    end
                end

                ST_CAL_CH, ST_RUN: begin
                    // start acquiring channel ch in its band (calibration: the band the table proposes)
                    tmr      <= '0;
                    acq_tmr  <= '0;
                    tries    <= (st == ST_CAL_CH) ? 2'd0 : tries;
                    lock_q   <= 1'b0;
                    clk_en_q <= 1'b0;
                    ss_en    <= 1'b0;
                    nsel_q   <= ch_off;
                    quiet    <= '0;
                    pull     <= '0;
                    al_tries <= '0;
                    fq_restarts <= '0;
                    e_valid  <= 1'b0;
                    prb_on   <= 1'b0;
                    prb_back <= 1'b0;
                    prb_push <= 1'b0;
                    if (st == ST_RUN && !band_ok[ch_idx]) begin
                        st         <= ST_NOBAND;
                        chan_fault <= 1'b1;
                    end else if (force_preset || band_tab[ch_idx] != cur_band) begin
                        cur_band <= band_tab[ch_idx];
                        st       <= ST_PRESET;
                    end else begin
                        st       <= ST_FLL;
                        fll_en   <= 1'b1;
                        vc_mid   <= 1'b0;
                    end
                end

                ST_PRESET: begin
                    // vctrl onto vmid with the FLL pump on: the FLL holds the divider's phase on the ring's
                    // (its proportional kick only; the preset takes the charge), so the injection that follows
                    // starts from a phase that does not depend on the channel before
                    vc_mid <= 1'b1;
                    fll_en <= 1'b1;
                    ss_en  <= 1'b0;
                    nsel_q <= ch_off;
                    force_preset <= 1'b0;
                    if (pulse) pre_up <= up_ev;
                    if (tmr == 16'(T_PRESET - 1)) begin
                        vc_mid   <= 1'b0;
                        fll_en   <= 1'b1;
                        fll_restart();
                        inj_go   <= 1'b0;
                        inj_seek <= '0;
                        if (ctx_cal && !sar_on) begin
                            st <= ST_FLL;                  // calibration: the FLL alone finds the channel
                        end else if (ctx_cal) begin
                            // a trial of the calibration's search: its size, in the direction of the first
                            // trial's preset pulses (a ring fast on vmid gives dn pulses: the edge moves earlier)
                            st       <= ST_INJ;
                            inj_left <= sar_try;
                            inj_dn   <= sar_first ? !(pulse ? up_ev : pre_up) : sar_dn;
                            if (sar_first) sar_dn <= !(pulse ? up_ev : pre_up);
                            sar_first <= 1'b0;
                        end else if (mode_eff) begin
                            st <= ST_FLL;                  // FLL-only: the FLL alone takes the channel
                        end else begin
                            st       <= ST_INJ;            // the channel's stored injection
                            inj_left <= inj_ch[6:0];
                            inj_dn   <= inj_ch[7];
                        end
                    end
                end

                ST_INJ: begin
                    // the divided edge moves inj_step periods a cycle (earlier: nsel lower; later: higher) while
                    // the FLL pump takes each step out: every period taken out moves the ring's frequency by
                    // about 1 / (R C1) (the charge of the FLL's pulses that take out one period through R ends on
                    // C1), whatever the band; what the FLL's own pull adds on the way is in the stored count
                    fll_en <= 1'b1;
                    vc_mid <= 1'b0;
                    if (!inj_go && !(inj_dn ? dn_ev : up_ev) && inj_left != 0 && inj_room != 0 &&
                        inj_seek != 4'(INJ_SEEK)) begin
                        // the phase inside the zone (the preset left no pulses of the injection's sign): single
                        // steps toward that edge until its pulses come, so that the count starts from it
                        nsel_q   <= inj_dn ? (ch_off - 4'd1) : (ch_off + 4'd1);
                        inj_seek <= inj_seek + 1'b1;
                    end else if (inj_step != 0) begin
                        inj_go   <= 1'b1;
                        nsel_q   <= inj_dn ? (ch_off - inj_step[3:0]) : (ch_off + inj_step[3:0]);
                        inj_left <= inj_left - inj_step;
                    end else begin
                        nsel_q   <= ch_off;
                        inj_left <= '0;
                        fll_restart();
                        kt_q     <= 1'b0;
                        if (ctx_cal && sar_on) st <= ST_KT;
                        else                   st <= ST_FLL;
                    end
                end

                ST_KT: begin
                    // calibration: did the trial fall short? It did if the FLL's pulses of the injection's sign
                    // go on (no quiet cycle within KT_WAIT cycles), or come back within kt_win cycles after the
                    // first quiet one (the phase still drifts onto that edge: the handover's quiet run would not
                    // hold); a pulse of the other sign, or kt_win quiet cycles, and it reached or passed the
                    // channel. A search of SAR_BITS trials keeps the largest size that fell short; the last
                    // trial (sar_fin, that size plus one) decides the channel's injection (see the header)
                    fll_en <= 1'b1;
                    if (!kt_q && !pulse) begin
                        kt_q <= 1'b1;
                        tmr  <= '0;
                    end
                    if (kt_opp || (!kt_q && pulse && tmr == 16'(KT_WAIT - 1)) || (kt_q && kt_same) ||
                        (kt_q && tmr == 16'(kt_win - 1))) begin
                        tmr <= '0;
                        if (sar_fin && !kt_short && !kt_opp && ch != 5'd16) begin
                            // the search's size plus one held the quiet run: does the handover check pass?
                            st      <= ST_KPRB;
                            fll_en  <= 1'b0;
                            e_up    <= !inj_dn;
                            nsel_q  <= tw_next_k;
                            kp_hit  <= 1'b0;
                        end else if (sar_fin) begin
                            // fell short (it is the channel's size), or went past the zone's far edge (the size
                            // found): N = 16 keeps the size plus one (its edge of the last pulses must be left)
                            sar_on  <= 1'b0;
                            sar_fin <= 1'b0;
                            inj_tab[ch_idx] <= {sar_dn, (kt_short || ch == 5'd16) ? sar_try : sar_acc};
                            st      <= ST_CAL_ADV;
                        end else if (sar_bit == 3'd0) begin
                            sar_acc <= kt_done_acc;
                            sar_fin <= 1'b1;               // then the last trial
                            st      <= ST_PRESET;
                        end else begin
                            sar_acc <= kt_done_acc;
                            sar_bit <= sar_bit - 1'b1;
                            st      <= ST_PRESET;
                        end
                    end
                end

                ST_FLL: begin
                    vc_mid <= 1'b0;
                    fll_en <= 1'b1;
                    ss_en  <= 1'b0;
                    if (pulse) quiet <= '0;
                    else if (quiet != 8'hff) quiet <= quiet + 1'b1;
                    if (up_ev && !dn_ev && pull != 10'sd511) pull <= pull + 10'sd1;
                    if (dn_ev && !up_ev && pull != -10'sd511) pull <= pull - 10'sd1;
                    if (pulse) begin
                        // the quiet run that follows starts next to this pulse's edge
                        gap_ok  <= e_valid && (up_ev != dn_ev) && (up_ev == e_up) && (quiet >= 8'(SPARSE_Q));
                        e_up    <= up_ev;
                        e_valid <= !(up_ev && dn_ev);
                        prb_m   <= 2'd1;
                        prb_x   <= 1'b0;
                    end
                    if (seek_step) begin
                        nsel_q    <= ch_off;
                        seek_step <= 1'b0;
                    end
                    if (!pulse && quiet == quiet_need && !ctx_cal && !mode_eff && !e_valid && ch != 5'd16) begin
                        // quiet, but not from a known place next to an edge: no bound for the handover yet. A
                        // ring that the preset and the injection left within the zone and close to N f_ref drifts
                        // to an edge too slowly (about 1.5 ps a cycle at 58 ppm: past the acquisition's time-out
                        // at ss_hot, channel 29, extracted ring), so the divider's phase is stepped by one VCO
                        // period (N +- 1 for one cycle, as a kick steps it) to seek the zone's edge
                        quiet <= '0;
                        if (acq_tmr < 16'(FLL_TIMEOUT - 2)) begin
                            nsel_q    <= ch_off ^ 4'd1;
                            seek_step <= 1'b1;
                        end
                    end else if (!pulse && quiet == quiet_need) begin
                        // quiet for FLL_QUIET cycles: acquired
                        tmr <= '0;
                        if (ctx_cal) begin
                            band_tab[ch_idx] <= cur_band;
                            band_ok[ch_idx]  <= 1'b1;
                            if (!trim_meas[cur_band]) begin
                                st     <= ST_KHOLD;
                                fll_en <= 1'b0;
                                nsel_q <= ch_off ^ 4'd1;
                                kcount <= '0;
                                kicks  <= '0;
                            end else begin
                                st <= ST_PRESET;                   // then the channel's injection is found (ST_KT)
                                sar_on    <= 1'b1;
                                sar_first <= 1'b1;
                                sar_bit   <= 3'(SAR_BITS - 1);
                                sar_acc   <= '0;
                            end
                        end else if (mode_eff) begin
                            st        <= ST_FQUAL;
                            cnt_start <= div_cnt;
                            quiet     <= '0;
                            n_up      <= '0;
                            n_dn      <= '0;
                        end else if (ch == 5'd16) begin
                            // N = 16 can't move its divided edge earlier: no probe, the zone's bound
                            st        <= ST_HAND;
                            fll_en    <= 1'b0;
                            ss_en     <= 1'b1;
                            boost_tmr <= 8'(BOOST_CYC);
                        end else begin
                            // the handover check: probe the divider's phase toward the edge (FLL pump off)
                            st       <= ST_AL_STEP;
                            fll_en   <= 1'b0;
                            nsel_q   <= tw_next;
                            al_hold  <= tw_hold;
                            prb_on   <= 1'b1;
                            prb_back <= 1'b0;
                            prb_push <= 1'b0;
                            prb_ext  <= 1'b0;
                            prb_j    <= 2'd1;
                            al_up    <= 1'b0;
                            al_dn    <= 1'b0;
                        end
                    end else if (acq_tmr == 16'(FLL_TIMEOUT - 1)) begin
                        tmr <= '0;
                        force_preset <= 1'b1;
                        if (ctx_cal) begin
                            if (tries != 2'(ALT_TRIES)) begin
                                st       <= ST_ALT;
                                alt_up   <= (pull > 0);
                                bidx     <= '0;
                                best_any <= 1'b0;
                            end else begin
                                band_ok[ch_idx] <= 1'b0;
                                cal_fail <= 1'b1;
                                st       <= ST_CAL_ADV;
                            end
                        end else if (run_fails == 2'(RUN_TRIES - 1)) begin
                            st         <= ST_FAIL;
                            chan_fault <= 1'b1;
                        end else begin
                            run_fails <= run_fails + 1'b1;
                            st        <= ST_PRESET;
                        end
                    end else if (pulse && (fll_edge || sparse_edge) && acq_tmr >= 16'(AL_START) && al_tries != 2'(AL_TRIES)) begin
                        // settled on the dead zone's edge: move the divider's phase in, with the pump off
                        // (the edge is the one whose pulses these are: the first move is decided from them
                        // on the next edge, as at the end of an observation)
                        st       <= ST_AL_OBS;
                        fll_en   <= 1'b0;
                        tmr      <= 16'(ALIGN_OBS - 1);
                        al_tries <= al_tries + 1'b1;
                        al_steps <= '0;
                        al_extra <= 1'b0;
                        al_ss    <= 1'b0;
                        al_far   <= 1'b0;
                        al_unit  <= 1'b0;
                        al_up    <= (nu16 != 0);
                        al_dn    <= (nd16 != 0);
                    end
                end

                ST_AL_OBS: begin
                    // FLL pump off (in acquisition) or sampler on (after handover); the PFD is read in the
                    // last 4 of ALIGN_OBS cycles
                    if (tmr >= 16'(ALIGN_OBS - 4)) begin
                        if (up_ev) al_up <= 1'b1;
                        if (dn_ev) al_dn <= 1'b1;
                    end
                    if (tmr == 16'(ALIGN_OBS - 1)) begin
                        tmr   <= '0;
                        al_up <= 1'b0;
                        al_dn <= 1'b0;
                        if (!seen_up && !seen_dn && al_unit && !al_extra && ch >= ALIGN_EXTRA_N) begin
                            // entered by one period from the zone's edge: the same move once more, off it
                            al_extra <= 1'b1;
                            if (al_ss) begin
                                st     <= ST_AL_PRE;
                                ss_en  <= 1'b0;
                            end else begin
                                st     <= ST_AL_STEP;
                                nsel_q <= al_next;
                            end
                        end else if (!seen_up && !seen_dn) begin
                            // inside the dead zone
                            if (al_ss) begin
                                st        <= ST_QUAL;
                                cnt_start <= div_cnt;
                                n_up      <= '0;
                                n_dn      <= '0;
                            end else begin
                                st      <= ST_FLL;            // its last 4 cycles were quiet
                                fll_en  <= 1'b1;
                                quiet   <= 8'd4;
                                prb_m   <= al_extra ? 2'd2 : 2'd1;
                                prb_x   <= al_unit;
                                e_valid <= al_unit;           // one period (two after the extra step) off the edge
                            end
                        end else if (seen_up != seen_dn && al_steps != 3'(ALIGN_MAX)) begin
                            if (!al_ss) e_up <= seen_up;      // the edge this step moves away from
                            al_steps <= al_steps + 1'b1;
                            al_next  <= mv_next;
                            al_hold  <= mv_hold;
                            al_unit  <= mv_single || mv_rev;
                            if (!mv_single && !mv_rev) al_far <= 1'b1;
                            if (al_ss) begin
                                st    <= ST_AL_PRE;
                                ss_en <= 1'b0;
                            end else begin
                                st     <= ST_AL_STEP;
                                nsel_q <= mv_next;
                            end
                        end else if (al_ss) begin
                            st <= ST_SSFAIL;                  // pulses of both signs, or no way in: the phase moves
                        end else begin
                            st      <= ST_FLL;                // the FLL goes on
                            fll_en  <= 1'b1;
                            quiet   <= '0;
                            e_valid <= 1'b0;
                        end
                    end
                end

                ST_PRB: begin
                    // the handover check, FLL pump off: after each step toward the edge the PFD is read in the
                    // last 4 of ALIGN_OBS cycles. Certified when the edge's pulses come at step prb_m and not
                    // before (the phase moved less than one VCO period since the run began); the divider is
                    // then walked back inside the zone and the sampler takes over. Else the FLL goes on.
                    if (tmr >= 16'(ALIGN_OBS - 4)) begin
                        if (up_ev) al_up <= 1'b1;
                        if (dn_ev) al_dn <= 1'b1;
                    end
                    if (tmr == 16'(ALIGN_OBS - 1)) begin
                        tmr   <= '0;
                        al_up <= 1'b0;
                        al_dn <= 1'b0;
                        if (hit_o || (hit_e && prb_j != prb_m + {1'b0, prb_ext})) begin
                            // pulses before step prb_m, or on the other edge: the FLL goes on
                            st      <= ST_FLL;
                            fll_en  <= 1'b1;
                            quiet   <= '0;
                            prb_on  <= 1'b0;
                            e_valid <= 1'b0;
                        end else if (!hit_e && prb_j == prb_m && prb_x && !prb_ext) begin
                            // after an alignment the run began up to one narrowest correction more than the move
                            // off the edge (its last pulse had put the phase inside): one step more, and the
                            // edge's pulses there still mean less than a period (and that correction) of drift
                            prb_ext <= 1'b1;
                            prb_j   <= prb_j + 1'b1;
                            st      <= ST_AL_STEP;
                            nsel_q  <= tw_next;
                            al_hold <= tw_hold;
                        end else if (!hit_e && prb_j == prb_m + {1'b0, prb_ext}) begin
                            // still inside: the phase drifts away from the edge faster than the check allows.
                            // Rather than wait for it to crawl across the zone, the divider takes it to the far
                            // edge (PUSH_STEPS periods away), where the FLL's pulses take the error out
                            prb_back <= 1'b1;
                            prb_push <= 1'b1;
                            prb_w    <= (ch >= ALIGN_EXTRA_N) ? 2'(PUSH_STEPS + 1) : 2'(PUSH_STEPS);
                            st       <= ST_AL_STEP;
                            nsel_q   <= aw_next;
                            al_hold  <= aw_hold;
                        end else if (!hit_e) begin
                            prb_j   <= prb_j + 1'b1;
                            st      <= ST_AL_STEP;
                            nsel_q  <= tw_next;
                            al_hold <= tw_hold;
                        end else begin
                            prb_back <= 1'b1;
                            prb_w    <= ((ch >= ALIGN_EXTRA_N) ? 2'd2 : 2'd1) + {1'b0, prb_ext};
                            st       <= ST_AL_STEP;
                            nsel_q   <= aw_next;
                            al_hold  <= aw_hold;
                        end
                    end
                end

                ST_KPRB: begin
                    // one VCO period toward the edge of the injection's pulses, FLL pump off (as ST_AL_STEP and
                    // ST_PRB): that edge's pulses in the last 4 of ALIGN_OBS cycles after the move mean that the
                    // handover check would pass after the size plus one; else the search's size is kept (it falls
                    // short by less than a period: the FLL holds the edge, aligns, and checks toward it)
                    fll_en <= 1'b0;
                    if (tmr < 16'(tw_hold_k) - 16'd1) nsel_q <= ch_off ^ 4'd1;
                    else                              nsel_q <= ch_off;
                    if (tmr >= 16'(tw_hold_k) + 16'(ALIGN_OBS - 4) && (e_up ? up_ev : dn_ev)) kp_hit <= 1'b1;
                    if (tmr == 16'(tw_hold_k) + 16'(ALIGN_OBS - 1)) begin
                        sar_on  <= 1'b0;
                        sar_fin <= 1'b0;
                        inj_tab[ch_idx] <= {sar_dn, (kp_hit || (e_up ? up_ev : dn_ev)) ? sar_try : sar_acc};
                        fll_en  <= 1'b1;
                        tmr     <= '0;
                        st      <= ST_CAL_ADV;
                    end
                end

                ST_AL_PRE: begin
                    // the sampler paused for a cycle: nsel changes only while ss_en = 0
                    nsel_q <= al_next;
                    tmr    <= '0;
                    st     <= ST_AL_STEP;
                end

                ST_AL_STEP: begin
                    // the modulus set on entry stands for the step's first cycle; the rest of al_hold cycles
                    // (a reverse step, or the long way round) flip the lowest bit
                    if (tmr == 16'(al_hold - 1'b1)) begin
                        nsel_q <= ch_off;
                        tmr    <= '0;
                        if (prb_on && !prb_back) begin
                            st <= ST_PRB;
                        end else if (prb_on && prb_w > 2'd1) begin
                            prb_w   <= prb_w - 1'b1;      // the next step of the walk back follows at once
                            nsel_q  <= aw_next;
                            al_hold <= aw_hold;
                        end else if (prb_on && prb_push) begin
                            st       <= ST_FLL;             // at the far edge: the FLL goes on
                            fll_en   <= 1'b1;
                            quiet    <= '0;
                            e_valid  <= 1'b0;
                            prb_on   <= 1'b0;
                            prb_back <= 1'b0;
                            prb_push <= 1'b0;
                        end else if (prb_on) begin
                            st       <= ST_HAND;            // ss_en rises on the next edge, after nsel is back
                            boost_tmr <= 8'(BOOST_CYC);
                            prb_on   <= 1'b0;
                            prb_back <= 1'b0;
                        end else if (al_ss) st <= ST_AL_POST;
                        else       st <= ST_AL_OBS;
                    end else begin
                        nsel_q <= ch_off ^ 4'd1;
                    end
                end

                ST_AL_POST: begin
                    // the modulus is back (it leaves half a cycle after the edge): the sampler takes over again
                    ss_en <= 1'b1;
                    tmr   <= '0;
                    st    <= ST_AL_OBS;
                end

                ST_ALT: begin
                    // the band whose count is next above (alt_up) or below that of cur_band
                    if (alt_take) begin
                        best_band <= bidx;
                        best_any  <= 1'b1;
                    end
                    bidx <= bidx + 1'b1;
                    if (bidx == 4'd15) begin
                        tmr <= '0;
                        if (best_any || alt_take) begin
                            cur_band <= alt_take ? bidx : best_band;
                            tries    <= tries + 1'b1;
                            st       <= ST_PRESET;
                        end else begin
                            band_ok[ch_idx] <= 1'b0;
                            cal_fail <= 1'b1;
                            st       <= ST_CAL_ADV;
                        end
                    end
                end

                ST_KHOLD: begin
                    // the divider's phase steps by kick_m VCO periods, with the FLL pump off
                    if (tmr == 16'(kick_m - 1'b1)) begin
                        nsel_q <= ch_off;
                        fll_en <= 1'b1;
                        st     <= ST_KMEAS;
                        tmr    <= '0;
                        quiet  <= '0;
                    end
                end

                ST_KMEAS: begin
                    // the FLL takes the step out: count the cycles of the first run of pulses (the proportional
                    // path's work; what follows is the integral path's slower overshoot)
                    if (pulse) begin
                        if (kcount != 8'hff) kcount <= kcount + 1'b1;
                        quiet <= 8'd1;                     // the run has begun
                    end
                    if (!pulse && quiet != 0) begin
                        // the first quiet cycle after the run
                        tmr   <= '0;
                        quiet <= '0;
                        if (kicks == 2'(KICKS - 1)) begin
                            trim_tab[cur_band]  <= trim_new;
                            trim_meas[cur_band] <= 1'b1;
                            tcnt_tab[cur_band]  <= kcount;
                            sar_start();
                        end else begin
                            kicks <= kicks + 1'b1;
                            st    <= ST_KSETTLE;
                        end
                    end else if (tmr == 16'(KICK_TIMEOUT - 1)) begin
                        trim_give_up();
                    end
                end

                ST_KSETTLE: begin
                    // the FLL settles again (KICK_SETTLE quiet cycles), then the next kick
                    if (pulse) quiet <= '0;
                    else quiet <= quiet + 1'b1;
                    if (!pulse && quiet == 8'(KICK_SETTLE - 1)) begin
                        st     <= ST_KHOLD;
                        fll_en <= 1'b0;
                        nsel_q <= ch_off ^ 4'd1;
                        tmr    <= '0;
                    end else if (tmr == 16'(KICK_TIMEOUT - 1)) begin
                        trim_give_up();
                    end
                end

                ST_CAL_ADV: begin
                    tmr <= '0;
                    if (ch == 5'd30) begin
                        ctx_cal  <= 1'b0;
                        cal_done <= 1'b1;
                        cal_busy <= 1'b0;
                        ch       <= chan_req;
                        st       <= ST_RUN;
                    end else begin
                        ch <= ch + 1'b1;
                        st <= ST_CAL_CH;
                    end
                end

                ST_HAND: begin
                    fll_en <= 1'b0;
                    ss_en  <= 1'b1;
                    if (tmr == 16'(SS_SETTLE - 1)) begin
                        st       <= ST_AL_OBS;             // the divider's offset is taken out first
                        q_again  <= 1'b0;
                        tmr      <= '0;
                        al_steps <= '0;
                        al_extra <= 1'b0;
                        al_ss    <= 1'b1;
                        al_far   <= 1'b0;
                        al_unit  <= 1'b0;
                        al_up    <= 1'b0;
                        al_dn    <= 1'b0;
                    end
                end

                ST_QUAL: begin
                    if (up_ev && n_up != 9'h1ff) n_up <= n_up + 1'b1;
                    if (dn_ev && n_dn != 9'h1ff) n_dn <= n_dn + 1'b1;
                    if ((up_ev && n_dn != 0) || (dn_ev && n_up != 0)) begin
                        st <= ST_SSFAIL;                   // pulses of both signs: the phase moves
                    end else if ({1'b0, n_up} + {1'b0, n_dn} > 10'(QUAL_SLACK) && !q_again) begin
                        // pulses of one sign only: the sampler's pull-in has carried the divided phase off the
                        // zone after the alignment. It is aligned once more (the sampler paused around each
                        // step) and QUAL starts again from nothing
                        q_again  <= 1'b1;
                        st       <= ST_AL_OBS;
                        tmr      <= '0;
                        al_steps <= '0;
                        al_extra <= 1'b0;
                        al_far   <= 1'b0;
                        al_unit  <= 1'b0;
                        al_up    <= 1'b0;
                        al_dn    <= 1'b0;
                    end else if ({1'b0, n_up} + {1'b0, n_dn} > 10'(QUAL_SLACK)) begin
                        st <= ST_SSFAIL;                   // the phase moves
                    end else if (tmr == 16'(QUAL_WIN - 1)) begin
                        tmr <= '0;
                        if (win_ok && qual_ok) begin
                            st        <= ST_LOCK;
                            lock_q    <= 1'b1;
                            clk_en_q  <= 1'b1;
                            cnt_start <= div_cnt;
                            stable    <= '0;
                            run_fails <= '0;
                        end else begin
                            st <= ST_SSFAIL;
                        end
                    end
                end

                ST_SSFAIL: begin
                    // a failed handover counts as a loss: the FLL takes over again where it is (no preset),
                    // and the next handover waits longer; or the fallback to FLL-only
                    ss_en    <= 1'b0;
                    fll_en   <= 1'b1;
                    nsel_q   <= ch_off;
                    boost_tmr <= '0;
                    fll_restart();
                    if (ss_fails == 2'(SS_TRIES - 1)) fll_fb <= 1'b1;
                    else ss_fails <= ss_fails + 1'b1;
                    st <= ST_FLL;
                end

                ST_LOCK, ST_LOCKF: begin
                    if (stable != 13'h1fff) stable <= stable + 1'b1;
                    if (stable == 13'(SS_STABLE)) ss_fails <= '0;
                    if (tmr == 16'(CNT_WIN - 1)) begin
                        tmr       <= '0;
                        cnt_start <= div_cnt;
                    end
                    if (ref_lost_s && !ref_seen) begin
                        st    <= ST_LOL_REF;
                        lol_q <= 1'b1;
                        if (lol_count != 8'hff) lol_count <= lol_count + 1'b1;
                    end else if (lost) begin
                        lock_q       <= 1'b0;
                        clk_en_q     <= 1'b0;
                        lol_q        <= 1'b1;
                        if (lol_count != 8'hff) lol_count <= lol_count + 1'b1;
                        ss_en        <= 1'b0;
                        force_preset <= 1'b1;
                        boost_tmr    <= '0;
                        tmr          <= '0;
                        if (st == ST_LOCK) begin
                            if (ss_fails == 2'(SS_TRIES - 1)) fll_fb <= 1'b1;
                            else ss_fails <= ss_fails + 1'b1;
                        end
                        st <= ST_PRESET;
                    end
                end

                ST_LOL_REF: begin
                    lock_q       <= 1'b0;
                    clk_en_q     <= 1'b0;
                    ss_en        <= 1'b0;
                    force_preset <= 1'b1;
                    tmr          <= '0;
                    st           <= ST_PRESET;
                end

                ST_FQUAL: begin
                    // FLL-only: the FLL holds the phase on its dead zone, now and then with a narrow pulse
                    // against the leak; QUAL_WIN cycles with the count exact (+-1), pulses of one sign only, in
                    // at most FQ_PULSES cycles and never three cycles running. Pulses beyond that: the FLL is
                    // still taking an error out, and the window starts again; FQ_RESTARTS windows without a
                    // lock give up (FAIL, STATUS.chan_fault).
                    fll_en <= 1'b1;
                    if (up_ev && n_up != 9'h1ff) n_up <= n_up + 1'b1;
                    if (dn_ev && n_dn != 9'h1ff) n_dn <= n_dn + 1'b1;
                    if ((up_ev && n_dn != 0) || (dn_ev && n_up != 0) || (pulse && phist[1:0] == 2'b11) ||
                        ({1'b0, n_up} + {1'b0, n_dn} > 10'(FQ_PULSES))) begin
                        // the window starts again, the FLL still on
                        tmr       <= '0;
                        cnt_start <= div_cnt;
                        n_up      <= '0;
                        n_dn      <= '0;
                        if (tmr != 0) begin                  // a run of pulses restarts it once
                            if (fq_restarts == 6'(FQ_RESTARTS - 1)) begin
                                st         <= ST_FAIL;
                                chan_fault <= 1'b1;
                            end else begin
                                fq_restarts <= fq_restarts + 1'b1;
                            end
                        end
                    end else if (tmr == 16'(QUAL_WIN - 1)) begin
                        tmr       <= '0;
                        cnt_start <= div_cnt;
                        n_up      <= '0;
                        n_dn      <= '0;
                        if (win_ok) begin
                            st       <= ST_LOCKF;
                            lock_q   <= 1'b1;
                            clk_en_q <= 1'b1;
                            stable   <= '0;
                        end
                    end
                end

                ST_NOBAND, ST_FAIL: begin
                    // no lock possible on this channel: the bias stays on, vctrl on vmid, clock gated
                    vc_mid   <= 1'b1;
                    fll_en   <= 1'b0;
                    ss_en    <= 1'b0;
                    lock_q   <= 1'b0;
                    clk_en_q <= 1'b0;
                    force_preset <= 1'b1;
                end

                default: st <= ST_IDLE;
                endcase
            end
        end
    end
endmodule

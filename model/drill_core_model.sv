// drill_core_model: real-number model of drill_core, DRILL's divider-less sub-sampling ring PLL.
//
// The digital ports of drill_core (buses as vectors, LSB = bit 0) and vctrl as a real. Every gain, level and
// delay comes from the parameter file that bench model or bench loop writes at its corner, given as
// `+params=FILE` (format and keys: DRILL model parameters). A missing, unknown or repeated key, a count that
// disagrees with its values, or a token that is not a finite number where one is due stops the simulation
// with $fatal.
//
// Time is in seconds inside the model (now_s()); the simulator's unit is 1 ps, its precision 1 fs.
//
// What the model is (each part is written out where it is coded below):
//  * ring: the phase phi of osc, in cycles, is the integral of f(band, vctrl), the table of the parameter
//    file interpolated linearly in vctrl (held at the end values outside the grid); osc's locking (falling)
//    crossing of vtrip is at integer phi. ck rises CK_PHASE cycles after it. The integral over the filter's
//    exact trajectory between events is in closed form on each linear piece of the table (see phase_integral).
//  * divider (drill_div): N = 16 + nsel ck periods a div_out period; div_out rises div_delay_s after the ck
//    edge that ends a period. The chain's program bits are read by the modulus window that leaves the last
//    cell with the rising div_out edge and reaches the first cell within a few ck periods, so the period that
//    begins at a ck edge has the N that nsel holds two ck periods after the div_out edge that it brings (the
//    model reads nsel there: drill_ctrl's nsel flip-flop on that div_out edge has changed by then, as in the
//    circuit, where it changes a clock-to-output delay after the edge; a change later in the period, which
//    may give one period of mixed N in the circuit, is taken whole by the next period).
//  * PFD (drill_pfd): 3-state, on ref_clk and div_out rising edges, held reset while en = 0. A phase error dt
//    (div_out later than ref_clk: dt > 0) gives an up pulse of PFD_WMIN_S + pfd_slope (dt - pfd_dz_up_s) for
//    dt > pfd_dz_up_s, a dn pulse likewise for -dt > pfd_dz_dn_s; inside the dead zone neither output moves.
//    up rises pfd_dz_up_s after ref_clk (dn pfd_dz_dn_s after div_out) and falls when the width is reached.
//    When the frequencies differ the first flip-flop stays set and up (or dn) stays high until the other edge
//    comes. PFD_WMIN_S is pfd_wmin_s, the width of the narrowest pulse that gets through the rising-edge
//    filter (at the dead zone's edge, from the width line of the PFD's block bench): without it the FLL would
//    close on the dead zone's edge with ever narrower pulses, which the circuit does not make. These are the
//    FLL pump's pulses (up_r, dn_r). The ports up and dn carry what drill_pfd gives the logic (its outputs upl
//    and dnl): each pump pulse stretched to at least PFD_STRETCH_S, rising with it and lasting as long as it
//    if that is longer; after one falls the stretcher is shut for PFD_STRETCH_S, and a pump pulse that rises
//    in that time gives its pulse at the end of it if still high, else none. PFD_STRETCH_S is the least
//    stretched width of drill_pfd's unit bench over its five runs (drill_pfd's header); the circuit's own
//    width is longer at the slower corners and its shut time about as long as its width, which the logic
//    does not see. In the circuit the stretched pulse also comes for phase errors a few ps inside the pump's
//    dead zone (the margin in drill_pfd's header); the model gives it for the pump's pulses only.
//  * FLL pump (drill_fllcp): icp_up_a while up, icp_dn_a while dn, when fll_en = 1 and the bias has settled;
//    icp_gear_up_a / icp_gear_dn_a while gear = 1 (its leg of four times the current), icp_fine_up_a /
//    icp_fine_dn_a while fine = 1 and gear = 0 (a quarter).
//  * sampler, pulser and pump (drill_sampler, drill_pulser, drill_pump): at each rising smp edge the phase
//    theta = phi - floor(phi) after osc's last locking crossing, and the sampler's aperture (the switch opens
//    aperture_s after smp: the held value crosses zero when smp leads osc's crossing by aperture_s), give the
//    new sample v = wave(theta + aperture_s f); the
//    sampler moves it onto vsam through its transfer switch, and vsam keeps the share m = sam_memory of its
//    old value: the pump's input u = (1 - m) v + m u_prev (held from one reference cycle to the next, at every
//    smp edge whether or not the loop is on; the first sample has no old value: u = v). kpd is the settled
//    gain (u = v when the phase stays), so the memory is a pole at z = m with unit dc gain. The charge of the
//    cycle is Q = clip(q0 + kpd aperture_s + G u, qsat_neg, qsat_pos), G = kpd / |sr_lock| (C/V), for the trim
//    code at that edge (q0 is the charge at zero lateness of the smp edge, so q0 + kpd aperture_s is the pump's
//    own offset at the sample, and the lock point stays at lateness q0 / kpd; the sample sits on the part of the
//    wave whose slope is sr_lock, so the model's gain at its lock point is kpd: task report_gain prints it); it
//    flows as a constant current Q / tau_pul during [smp + pul_start_s, smp + pul_start_s + tau_pul] while
//    ss_en = 1 and the bias has settled (Sub-Sampling PLL Techniques, section IV: the detector-and-pump gain
//    beta, here kpd, is charge per reference cycle against sampling time). The waveform is taken as the same
//    in phase at every band, so at ring frequency f the slope in C/s is kpd f / kpd_cal_f_hz: that follows
//    from using wave(theta) in phase, with nothing more to scale. The loop gain (DRILL architecture and block
//    contract, loop gain; Sub-Sampling PLL Techniques, section IV, eq. 10 and 13):
//        beta = kpd f / (kpd_cal_f 2 pi f T_ref) [A/rad],  omega_c ~ beta R 2 pi K_vco   (see loop_wc()).
//  * window detector (drill_lockdet): win_hi = 1 when the pump's input u (vsam as the pump sees it, after the
//    transfer) lies above win_hi_v, win_lo = 1 below win_lo_v (both in the units of u: the block bench's
//    thresholds on vsam carried onto the wave through the held value's lateness), decided win_strobe_s after
//    the sampling edge and held until the next decision, while en = 1 (drill_core feeds the block en, so it
//    decides through the FLL's phases too); both 0 while en = 0. After ss_en rises (a handover) the first
//    win_blind_samples decisions are not made, the sample at the handover's own reference edge counted first
//    (taken just before ss_en rises on that edge): the outputs keep the decision from before. bench model's
//    handover run measures it on the block as drill_core wires it. The block's own start after en rises (about a
//    microsecond: drill_lockdet's header) is not modelled: the logic first reads the bits at a handover, which
//    comes after the bias settle and the band search.
//  * filter (drill_lpf): C2 on vctrl, R in series with C1 (top node vc1); R is r_gear_ohm while gear = 1 (the
//    switch across three quarters of R, its on-resistance included), and the switch's opening (gear falling)
//    moves both nodes by gear_step_v (its charge). With a constant current I into vctrl
//    between events the state moves exactly as
//        s = (C2 vctrl + C1 vc1) / (C1 + C2),  d = vctrl - vc1,  tau_rc = R C1 C2 / (C1 + C2)
//        s(t) = s0 + I t / (C1 + C2),  d(t) = I tau_rc / C2 + (d0 - I tau_rc / C2) exp(-t / tau_rc)
//        vctrl = s + C1 d / (C1 + C2),  vc1 = s - C2 d / (C1 + C2).
//    With vc_mid = 1 the preset switches tie both nodes to vmid: each node gets a conductance C / preset_tau_s,
//    so that both relax onto vmid with preset_tau_s (s relaxes with preset_tau_s, d with 1/tau_rc + 1/preset_tau_s),
//    the pump currents still adding their share. leak_a flows into vctrl at all times. vctrl and vc1 are
//    held inside 0..vdd (a pump can't drive its node past a rail).
//  * bias (drill_bias): the pumps work only from bias_settle_s after en rises; vmid is vmid_v while en = 1
//    and 0 V while en = 0 (the bias pulls vmid to vss when off). A preset made while the bias settles is
//    modelled as relaxing onto vmid_v from the start, so that it stands where the bias block's own
//    settling (measured with the filter on vmid) puts it at bias_settle_s. The divider, PFD, reference
//    buffer and clock buffer need no bias; the ring always runs (its floor current needs none).
//  * reference buffer (drill_refbuf): ref_clk follows ref_in by ref_to_clk_s (both edges), smp by ref_to_smp_s.
//  * clock buffer (drill_clkbuf): clk_out = ckb AND q, where two flops on the rising ckb edge (falling ck edge)
//    take clk_en to en_s2 and the gating cell's latch passes en_s2 to q while ckb is low. So clk_out is high
//    for whole low phases of ck only, from the third falling ck edge after clk_en rises, and stops after
//    whole pulses when it falls. ck edges are made only while the gate is open or on its way (clk_en or any
//    of its flops high); while it is shut and idle clk_out stays low without them.
//
// Parameters not measured (a file of one bench's own run that measured only what its runs use, model/PARAMS.md):
// the sampler's keys may hold the token '-' in place of a number: pul_start_s, ref_to_smp_s, sam_memory and
// aperture_s together (the sampler; without them smp never toggles, so the sampler, pulser and pump never act),
// win_hi_v, win_lo_v, win_strobe_s and win_blind_samples together (the window detector; without them win_hi and
// win_lo are x while en = 1), and a trim code's entry of tau_pul_s, kpd_c_per_s, q0_c, qsat_pos_c and qsat_neg_c
// together (that code's detector and pump). ss_en rising without the sampler, or a sample taken with ss_en = 1
// at a code that was not measured, ends the run ($fatal): no figure rests on a value that the file does not hold.
// report_gain prints the measured codes only.
//
// Exposed for benches (hierarchical reads):
//  real    f_vco          ring frequency (Hz), and the output vctrl: both as of the model's last event (several
//                         a reference cycle); task observe() brings them to the present moment
//  real    vc1            the top of C1 (V), likewise; real phi: the ring's phase (cycles)
//  real    f_mean_hz      mean ring frequency over the last reference cycle (phase advance / smp period)
//  real    samp_err_s     last sampling error: osc's nearest locking crossing minus the smp edge (s), the
//                         convention of bench loop's sampling errors (negative = the sample is late)
//  bit     ss_locked      sub-sampling lock: ss_en = 1 with the bias settled for the last LOCK_K reference
//                         cycles, every one of their samples inside the detector's linear range (charge not
//                         clipped, and within a quarter period of the locking crossing), and those LOCK_K
//                         sampling errors within LOCK_PP_S peak to peak (it says nothing of the channel: see
//                         ss_harmonic)
//  integer ss_harmonic    round(f_mean_hz / f_ref) at the last sample (f_ref, here and in the assertions, as the
//                         smp edges give it); without smp edges for 2.5 reference periods ss_locked falls
//  integer assertion_failures   count of fired assertions (each printed with "drill_core_model ASSERTION")
//  real    capture_hz     the sampler's capture range at the last handover (see capture_range_hz())
//  real    last_hop_s, worst_hop_s; integer hop_count: hops (see below) and their times to lock
//  real    hop_limit_s    (5e-6 by default: the specification's hop limit), bit hop_check_en (1) and bit
//                         handover_check_en (1): a bench may write them at time 0, e.g. to run a case whose
//                         fallback is expected
//  real    u_sam          the pump's input held from the last sampling edge (V about vtrip: the sampler's memory)
//  reg     up_r, dn_r     the FLL pump's own pulses (the ports up and dn are the stretched pulses for the logic)
//  event   sampled        triggered after every sampling edge's bookkeeping
//  task    report_gain: prints, for each trim code, the model's detector gain at its own lock point over kpd
//          (MODELGAIN lines; gain_ratio(code))
//  tasks   filter_step, ring_drift, set_leak, set_walk: disturbances for benches of the logic (see their code)
//  task    preset_loop(vctrl, vc1, f_hz, first_err_s, t_first_ref_s): the state a transistor run starts from
//          (bias settled, filter at vctrl / vc1, the table scaled so that the ring runs at f_hz there, and the
//          phase put so that the first smp edge after t_first_ref_s has sampling error first_err_s);
//          call it at time 0, with en = 1.
//
// Assertions (immediate, counted and printed, never fatal):
//  * handover: when ss_en rises, or fll_en falls with ss_en = 1, the bias has settled, vc_mid = 0, and the
//    mean frequency of the last HANDOVER_CYCLES reference cycles is within capture_range_hz() of N f_ref
//    (N = 16 + nsel);
//  * hop timing: band and nsel change only while ss_en = 0 (a change with ss_en high before and after it
//    fails; the codes' first setting at time 0 is not a change); a hop (an nsel change after the model has
//    once been in sub-sampling lock on its channel) ends when ss_locked stands with the last reference
//    cycle's mean frequency within 0.1 % of N f_ref, and must end within hop_limit_s of the change (checked
//    at every sampling edge, and fired once per hop); the nsel changes before it ends (another channel written,
//    or a calibration started, while it runs) are part of it and do not restart its time; the first nsel
//    change after it has ended starts the next hop.
//
// The sampler's capture range (capture_range_hz): the largest frequency error at handover that the sampler
// takes out alone without slipping a cycle, starting from its stable point. With the pump saturated the detector
// gives Q_s a cycle (Q_s = min(qsat_pos, -qsat_neg) at the trim), an average current I_s = Q_s f_ref, which moves
// the ring at once by the proportional step and then slews it through C1 + C2:
//     df_p = K_vco I_s R (C1 / (C1 + C2))^2    (the mean of the bump that each pulse leaves on C2)
//     r    = K_vco I_s / (C1 + C2)             (Hz/s)
// While the integral path takes the error out, the sampling phase moves by the error's integral; it must not
// reach the unstable (rising) crossing, where the detector's sign turns. With Q(theta) the charge of one cycle
// against the sampling phase (theta in cycles from the stable point) and
//     A = integral of |Q(theta)| / Q_s from the stable point to the unstable crossing   (cycles, ~0.45)
// on the nearer side (forward and backward), the sampler holds on without a slip while
//     df_cap = df_p + sqrt(2 r A).
// K_vco is the table's local slope at the band and vctrl of the handover. Past df_cap the phase slips cycles;
// the loop may still pull in, slowly, but it can also hang at a mean slip of f_ref / k (the sampled phases
// cycle through k points and their charges cancel), so the model does not count on it. Q(theta) is the settled
// charge of a phase: the sampler's memory (sam_memory) is left out of the capture range.

`timescale 1ps/1fs

module drill_core_model (
    input  wire       ref_in,
    output wire       clk_out,
    output wire       ref_clk,
    output wire       div_out,
    output wire       up,
    output wire       dn,
    input  wire [3:0] band,
    input  wire [3:0] trim,
    input  wire [3:0] nsel,
    input  wire       fll_en,
    input  wire       ss_en,
    input  wire       clk_en,
    input  wire       vc_mid,
    input  wire       en,
    input  wire       gear,
    input  wire       fine,
    output wire       win_hi,
    output wire       win_lo,
    output real       vctrl
);

  // ---------------------------------------------------------------- constants of the model
  localparam integer MAXG = 256;            // most points of vctrl_grid_v
  localparam integer MAXW = 1024;           // most points of wave_v
  localparam integer MAXT = MAXW + 4;       // most tokens on a line
  localparam integer NKEY = 59;
  localparam real    CK_PHASE = 1.0 / 6.0;  // ck rises a stage (a sixth of a period) after osc's locking crossing
  localparam integer CK_ANCHOR = 8;         // ck edges placed from one anchor on the ring's phase (clock gate)
  localparam integer LOCK_K = 16;           // reference cycles that ss_locked looks at
  localparam real    LOCK_PP_S = 5e-12;     // their sampling errors' largest spread
  localparam integer HANDOVER_CYCLES = 4;   // mean frequency at handover over this many reference cycles
  localparam real    HOP_FREQ_TOL = 1e-3;   // a hop ends within 0.1 % of N f_ref (the specification's limit)
  localparam real    PI = 3.14159265358979323846;
  localparam real    WAIT_STEP_S = 0.5e-9;    // the last wait of wait_phase, at most (see there)
  localparam real    PFD_STRETCH_S = 1.46e-9; // least width of drill_pfd's stretched pulses (see the PFD, above)

  // ---------------------------------------------------------------- parameters (from the file)
  string  params_file;
  string  p_corner, p_source;
  real    p_vdd, p_temp, p_fref, p_bias_settle, p_vmid, p_preset_tau, p_r, p_c1, p_c2, p_leak;
  integer n_grid;
  real    grid [0:MAXG-1];
  real    fvco [0:16*MAXG-1];               // fvco[band * MAXG + i]
  integer n_fvco [0:15];
  real    p_kpd_cal_f, p_sr_lock, p_sam_mem;
  integer n_wave;
  real    wave [0:MAXW-1];
  real    tau_pul [0:15], kpd [0:15], q0 [0:15], qsat_pos [0:15], qsat_neg [0:15];
  real    p_pul_start, p_icp_up, p_icp_dn, p_dz_up, p_dz_dn, p_pfd_slope, p_div_delay, p_ref_to_smp, p_ref_to_clk;
  real    p_r_gear, p_gear_step, p_icp_gear_up, p_icp_gear_dn, p_icp_fine_up, p_icp_fine_dn, p_pfd_wmin, p_aperture;
  real    p_win_hi, p_win_lo, p_win_strobe, p_win_blind;
  bit     meas_samp = 1, meas_win = 1;          // the sampler's and the window detector's keys measured
  bit     meas_code [0:15];                     // a trim code's detector-and-pump entries measured
  bit     dash_k [0:NKEY-1];                    // a scalar key given as '-' (not measured)
  bit     loaded = 0;

  // ---------------------------------------------------------------- exposed figures and bench controls
  real    f_vco = 0.0;
  real    f_mean_hz = 0.0;
  real    samp_err_s = 0.0;
  bit     ss_locked = 0;
  integer ss_harmonic = 0;
  integer assertion_failures = 0;
  real    capture_hz = 0.0;
  real    last_hop_s = 0.0, worst_hop_s = 0.0;
  integer hop_count = 0;
  real    hop_limit_s = 5e-6;
  bit     hop_check_en = 1;
  bit     handover_check_en = 1;
  event   sampled;

  // ---------------------------------------------------------------- state
  real    t_st = 0.0;        // time of the state (s)
  real    vc = 0.0, vc1 = 0.0; // vctrl and the top of C1 (V)
  real    phi = 0.0;         // ring phase (cycles); osc's locking crossing at integers
  real    f_scale = 1.0;     // multiplies the table (1 unless preset_loop sets a measured start frequency)
  integer band_now = 0;      // the band as applied to the ring
  bit     preset_on = 0;     // vc_mid as applied
  real    vmid_now = 0.0;    // vmid as applied (vmid_v with en = 1, else 0)
  bit     bias_ok = 0;       // the bias has settled
  real    t_bias_ok = 1e30;  // when it will have
  real    i_now = 0.0;       // current into vctrl since t_st (A)
  bit     pul_on = 0;        // inside the pump's pulse window
  real    q_cycle = 0.0, tau_cycle = 1e-9;
  real    u_sam = 0.0;                        // the pump's input (V about vtrip), the sampler's memory
  bit     u_valid = 0;                        // no sample yet: the first one has no old value
  event   pul_evt;
  reg     up_r = 0, dn_r = 0, div_r = 0, ref_clk_r = 0, smp_r = 0, clk_out_r = 0;
  reg     upl_r = 0, dnl_r = 0;  // the PFD's stretched pulses for the logic (the ports up and dn)
  bit     qa = 0, qb = 0;    // PFD flip-flops
  real    ta = 0.0, tb = 0.0;
  event   qa_set, qb_set, up_fall_evt, dn_fall_evt;
  real    up_fall_s = 0.0, dn_fall_s = 0.0;
  bit     en_s1 = 0, en_s2 = 0, gate_q = 0;  // clock-gate synchroniser flops and the cell's latch
  integer seg = 0;           // last table segment used (a search hint)

  assign clk_out = clk_out_r;
  assign ref_clk = ref_clk_r;
  assign div_out = div_r;
  assign up = upl_r;
  assign dn = dnl_r;

  function real now_s();
    now_s = $realtime * 1e-12;
  endfunction

  function integer code4(input [3:0] x);   // an unknown code counts as 0
    code4 = $isunknown(x) ? 0 : x;
  endfunction

  // ---------------------------------------------------------------- assertions
  task fail(input string what);
    assertion_failures = assertion_failures + 1;
    $display("drill_core_model ASSERTION at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  // ================================================================= parameter file
  string  keys [0:NKEY-1];
  integer kind [0:NKEY-1];   // 0 string, 1 scalar, 2 array of 16, 3 array of the grid's count, 4 free count
  bit     seen [0:NKEY-1];
  string  tok [0:MAXT-1];
  integer ntok;
  real    vals [0:MAXT-1];

  task def_key(input integer i, input string k, input integer kd);
    keys[i] = k; kind[i] = kd; seen[i] = 0;
  endtask

  task init_keys;
    integer b;
    def_key(0, "corner", 0);        def_key(1, "source", 0);
    def_key(2, "vdd_v", 1);         def_key(3, "temp_c", 1);        def_key(4, "f_ref_hz", 1);
    def_key(5, "bias_settle_s", 1); def_key(6, "vmid_v", 1);        def_key(7, "preset_tau_s", 1);
    def_key(8, "r_ohm", 1);         def_key(9, "c1_f", 1);          def_key(10, "c2_f", 1);
    def_key(11, "leak_a", 1);       def_key(12, "vctrl_grid_v", 4);
    for (b = 0; b < 16; b = b + 1) def_key(13 + b, $sformatf("fvco_hz_b%02d", b), 3);
    def_key(29, "kpd_cal_f_hz", 1); def_key(30, "sr_lock_v_per_s", 1); def_key(31, "wave_v", 4);
    def_key(32, "tau_pul_s", 2);    def_key(33, "pul_start_s", 1);  def_key(34, "kpd_c_per_s", 2);
    def_key(35, "q0_c", 2);         def_key(36, "qsat_pos_c", 2);   def_key(37, "qsat_neg_c", 2);
    def_key(38, "icp_up_a", 1);     def_key(39, "icp_dn_a", 1);     def_key(40, "pfd_dz_up_s", 1);
    def_key(41, "pfd_dz_dn_s", 1);  def_key(42, "pfd_slope", 1);    def_key(43, "div_delay_s", 1);
    def_key(44, "ref_to_smp_s", 1); def_key(45, "ref_to_clk_s", 1);  def_key(46, "sam_memory", 1);
    def_key(47, "r_gear_ohm", 1);   def_key(48, "gear_step_v", 1);   def_key(49, "icp_gear_up_a", 1);
    def_key(50, "icp_gear_dn_a", 1); def_key(51, "icp_fine_up_a", 1); def_key(52, "icp_fine_dn_a", 1);
    def_key(53, "pfd_wmin_s", 1);   def_key(54, "aperture_s", 1);    def_key(55, "win_hi_v", 1);
    def_key(56, "win_lo_v", 1);     def_key(57, "win_strobe_s", 1);  def_key(58, "win_blind_samples", 1);
  endtask

  function bit is_space(input byte c);
    is_space = (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13);   // space, tab, newline, carriage return
  endfunction

  task tokenize(input string line);
    integer i, n, start;
    n = line.len(); ntok = 0; i = 0;
    while (i < n) begin
      while (i < n && is_space(line[i])) i = i + 1;
      if (i < n) begin
        start = i;
        while (i < n && !is_space(line[i])) i = i + 1;
        if (ntok >= MAXT) $fatal(1, "drill_core_model: %s: a line holds more than %0d tokens", params_file, MAXT);
        tok[ntok] = line.substr(start, i - 1);
        ntok = ntok + 1;
      end
    end
  endtask

  function bit is_digit(input byte c);
    is_digit = (c >= "0" && c <= "9");
  endfunction

  // a finite decimal number as C's %g writes it: [+-] digits [. digits] [e [+-] digits], at least one digit
  function bit is_number(input string s);
    integer i, n, digits, edigits;
    n = s.len(); i = 0; digits = 0; edigits = 0; is_number = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i = i + 1;
    while (i < n && is_digit(s[i])) begin i = i + 1; digits = digits + 1; end
    if (i < n && s[i] == ".") begin
      i = i + 1;
      while (i < n && is_digit(s[i])) begin i = i + 1; digits = digits + 1; end
    end
    if (digits == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i = i + 1;
      if (i < n && (s[i] == "+" || s[i] == "-")) i = i + 1;
      while (i < n && is_digit(s[i])) begin i = i + 1; edigits = edigits + 1; end
      if (edigits == 0) return 0;
    end
    is_number = (i == n);
  endfunction

  function bit is_count(input string s);
    integer i;
    is_count = (s.len() > 0);
    for (i = 0; i < s.len(); i = i + 1) if (!is_digit(s[i])) is_count = 0;
  endfunction

  task bad(input integer lineno, input string what);
    $fatal(1, "drill_core_model: %s line %0d: %s", params_file, lineno, what);
  endtask

  bit     dash_v [0:MAXT-1];     // the values of the line being read given as '-'
  bit     code_seen [0:15], dash_code [0:15];

  // the sampler's scalar keys and the window detector's, the only scalars that may be '-'
  function bit may_dash(input integer k);
    may_dash = (k == 33 || k == 44 || k == 46 || k == 54 || k == 55 || k == 56 || k == 57 || k == 58);
  endfunction

  task store(input integer k, input integer lineno);
    integer i, b, cnt;
    string word;
    if (kind[k] == 0) begin
      if (ntok != 2) bad(lineno, $sformatf("%s takes one token", keys[k]));
      if (k == 0) p_corner = tok[1]; else p_source = tok[1];
      return;
    end
    if (kind[k] == 1) begin
      if (ntok != 2) bad(lineno, $sformatf("%s takes one number", keys[k]));
      word = tok[1];
      dash_k[k] = 0;
      if (word == "-" && may_dash(k)) begin dash_k[k] = 1; return; end
      if (!is_number(word)) bad(lineno, $sformatf("%s: '%s' is not a number", keys[k], word));
      vals[0] = word.atoreal();
      case (k)
        2: p_vdd = vals[0];           3: p_temp = vals[0];        4: p_fref = vals[0];
        5: p_bias_settle = vals[0];   6: p_vmid = vals[0];        7: p_preset_tau = vals[0];
        8: p_r = vals[0];             9: p_c1 = vals[0];          10: p_c2 = vals[0];
        11: p_leak = vals[0];         29: p_kpd_cal_f = vals[0];  30: p_sr_lock = vals[0];
        33: p_pul_start = vals[0];    38: p_icp_up = vals[0];     39: p_icp_dn = vals[0];
        40: p_dz_up = vals[0];        41: p_dz_dn = vals[0];      42: p_pfd_slope = vals[0];
        43: p_div_delay = vals[0];    44: p_ref_to_smp = vals[0]; 45: p_ref_to_clk = vals[0];
        46: p_sam_mem = vals[0];
        47: p_r_gear = vals[0];       48: p_gear_step = vals[0];  49: p_icp_gear_up = vals[0];
        50: p_icp_gear_dn = vals[0];  51: p_icp_fine_up = vals[0]; 52: p_icp_fine_dn = vals[0];
        53: p_pfd_wmin = vals[0];     54: p_aperture = vals[0];   55: p_win_hi = vals[0];
        56: p_win_lo = vals[0];       57: p_win_strobe = vals[0]; 58: p_win_blind = vals[0];
        default: bad(lineno, "internal: no scalar slot");
      endcase
      return;
    end
    // an array: KEY COUNT V0 .. V(COUNT-1)
    if (ntok < 2) bad(lineno, $sformatf("%s: a count is due", keys[k]));
    if (!is_count(tok[1])) bad(lineno, $sformatf("%s: a count is due, got '%s'", keys[k], tok[1]));
    word = tok[1];
    cnt = word.atoi();
    if (cnt != ntok - 2) bad(lineno, $sformatf("%s: count %0d but %0d values", keys[k], cnt, ntok - 2));
    if (kind[k] == 2 && cnt != 16) bad(lineno, $sformatf("%s: 16 values due (one a trim code), got %0d", keys[k], cnt));
    if (k == 12 && (cnt < 2 || cnt > MAXG)) bad(lineno, $sformatf("vctrl_grid_v: 2..%0d points, got %0d", MAXG, cnt));
    if (k == 31 && (cnt < 8 || cnt > MAXW)) bad(lineno, $sformatf("wave_v: 8..%0d points, got %0d", MAXW, cnt));
    if (kind[k] == 3 && (cnt < 2 || cnt > MAXG)) bad(lineno, $sformatf("%s: 2..%0d points, got %0d", keys[k], MAXG, cnt));
    for (i = 0; i < cnt; i = i + 1) begin
      word = tok[i + 2];
      dash_v[i] = 0;
      if (word == "-" && kind[k] == 2) begin dash_v[i] = 1; vals[i] = 0.0; end
      else if (!is_number(word)) bad(lineno, $sformatf("%s: value %0d '%s' is not a number", keys[k], i, word));
      else vals[i] = word.atoreal();
    end
    // a trim code's five entries are measured together or not at all
    if (kind[k] == 2)
      for (i = 0; i < 16; i = i + 1) begin
        if (code_seen[i] && dash_code[i] != dash_v[i])
          bad(lineno, $sformatf("%s: code %0d is '-' in some of tau_pul_s, kpd_c_per_s, q0_c, qsat_pos_c, qsat_neg_c and not in others", keys[k], i));
        code_seen[i] = 1; dash_code[i] = dash_v[i];
      end
    if (k == 12) begin n_grid = cnt; for (i = 0; i < cnt; i = i + 1) grid[i] = vals[i]; end
    else if (k >= 13 && k <= 28) begin
      b = k - 13; n_fvco[b] = cnt;
      for (i = 0; i < cnt; i = i + 1) fvco[b * MAXG + i] = vals[i];
    end
    else if (k == 31) begin n_wave = cnt; for (i = 0; i < cnt; i = i + 1) wave[i] = vals[i]; end
    else for (i = 0; i < 16; i = i + 1)
      case (k)
        32: tau_pul[i] = vals[i];   34: kpd[i] = vals[i];        35: q0[i] = vals[i];
        36: qsat_pos[i] = vals[i];  37: qsat_neg[i] = vals[i];
        default: bad(lineno, "internal: no array slot");
      endcase
  endtask

  task check(input bit ok, input string what);
    if (!ok) $fatal(1, "drill_core_model: %s: %s", params_file, what);
  endtask

  task load_params;
    integer fd, r, lineno, k, i, b;
    string line, key;
    bit found;
    init_keys();
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "drill_core_model: no parameter file: give +params=FILE (DRILL model parameters)");
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "drill_core_model: can't open the parameter file '%s'", params_file);
    lineno = 0;
    forever begin
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno = lineno + 1;
      if (line.len() > 0 && line[line.len() - 1] != 8'd10 && !$feof(fd))
        bad(lineno, "line too long for the reader");
      tokenize(line);
      if (ntok == 0) continue;
      key = tok[0];
      if (key[0] == "#") continue;
      found = 0;
      for (k = 0; k < NKEY; k = k + 1)
        if (!found && keys[k] == key) begin
          found = 1;
          if (seen[k]) bad(lineno, $sformatf("repeated key '%s'", key));
          seen[k] = 1;
          store(k, lineno);
        end
      if (!found) bad(lineno, $sformatf("unknown key '%s'", key));
    end
    $fclose(fd);
    for (k = 0; k < NKEY; k = k + 1)
      if (!seen[k]) $fatal(1, "drill_core_model: %s: missing key '%s'", params_file, keys[k]);
    // the groups that are measured together (see the header)
    meas_samp = !dash_k[33];
    check(dash_k[44] == dash_k[33] && dash_k[46] == dash_k[33] && dash_k[54] == dash_k[33],
          "pul_start_s, ref_to_smp_s, sam_memory and aperture_s are measured together: all numbers or all '-'");
    meas_win = !dash_k[55];
    check(dash_k[56] == dash_k[55] && dash_k[57] == dash_k[55] && dash_k[58] == dash_k[55],
          "win_hi_v, win_lo_v, win_strobe_s and win_blind_samples are measured together: all numbers or all '-'");
    for (i = 0; i < 16; i = i + 1) meas_code[i] = !dash_code[i];
    // what the models need of the values (a file that breaks these is garbled)
    check(p_source == "schematic" || p_source == "extracted", $sformatf("source '%s' is neither schematic nor extracted", p_source));
    check(p_vdd > 0 && p_fref > 0 && p_r > 0 && p_c1 > 0 && p_c2 > 0 && p_preset_tau > 0,
          "vdd_v, f_ref_hz, r_ohm, c1_f, c2_f and preset_tau_s must be positive");
    check(p_bias_settle >= 0 && p_div_delay >= 0 && p_ref_to_clk >= 0,
          "bias_settle_s, div_delay_s and ref_to_clk_s can't be negative");
    if (meas_samp) check(p_pul_start >= 0 && p_ref_to_smp >= 0, "pul_start_s and ref_to_smp_s can't be negative");
    check(p_dz_up >= 0 && p_dz_dn >= 0 && p_pfd_slope > 0, "the PFD's dead zone can't be negative, its slope must be positive");
    check(p_icp_up > 0 && p_icp_dn < 0, "icp_up_a must be positive and icp_dn_a negative");
    check(p_icp_gear_up > 0 && p_icp_gear_dn < 0 && p_icp_fine_up > 0 && p_icp_fine_dn < 0,
          "icp_gear_up_a and icp_fine_up_a must be positive, icp_gear_dn_a and icp_fine_dn_a negative");
    check(p_r_gear > 0 && p_r_gear < p_r, "r_gear_ohm must be positive and less than r_ohm");
    check(p_pfd_wmin > 0 && p_pfd_wmin < 0.5 / p_fref, "pfd_wmin_s must be positive and short");
    if (meas_samp) check(p_aperture > -0.25 / p_kpd_cal_f && p_aperture < 0.25 / p_kpd_cal_f, "aperture_s must lie within a quarter period");
    if (meas_win) check(p_win_hi > p_win_lo, "win_hi_v must lie above win_lo_v");
    if (meas_win) check(p_win_strobe > 0 && p_win_strobe < 1.0 / p_fref, "win_strobe_s must lie inside the reference period");
    if (meas_win) check(p_win_blind >= 0 && p_win_blind == $floor(p_win_blind) && p_win_blind < 1e6,
                        "win_blind_samples must be a count of samples (a whole number, not negative)");
    check(p_kpd_cal_f > 0 && p_sr_lock < 0, "kpd_cal_f_hz must be positive, sr_lock_v_per_s negative (the falling edge)");
    if (meas_samp) check(p_sam_mem >= 0.0 && p_sam_mem < 1.0, "sam_memory must lie in 0 <= m < 1 (the share of vsam's old value kept at a sample)");
    for (i = 1; i < n_grid; i = i + 1) check(grid[i] > grid[i - 1], "vctrl_grid_v must increase");
    for (b = 0; b < 16; b = b + 1) begin
      check(n_fvco[b] == n_grid, $sformatf("fvco_hz_b%02d has %0d values, vctrl_grid_v %0d", b, n_fvco[b], n_grid));
      for (i = 0; i < n_grid; i = i + 1) check(fvco[b * MAXG + i] > 0, $sformatf("fvco_hz_b%02d must be positive", b));
    end
    for (i = 0; i < 16; i = i + 1) if (meas_code[i]) begin
      check(meas_samp, "a trim code's detector entries are measured but the sampler's keys are not");
      check(tau_pul[i] > 0 && kpd[i] > 0, "tau_pul_s and kpd_c_per_s must be positive");
      check(qsat_pos[i] > 0 && qsat_neg[i] < 0, "qsat_pos_c must be positive and qsat_neg_c negative");
      check(tau_pul[i] + p_pul_start < 0.5 / p_fref, "the pulse must end inside the hold phase");
    end
    check(p_dz_up < 0.5 / p_fref && p_dz_dn < 0.5 / p_fref, "the dead zone must be shorter than half a reference period");
    loaded = 1;
  endtask

  // ================================================================= ring: f(band, vctrl)
  // linear interpolation on the grid, held at the end values outside it (DRILL model parameters)
  function real f_table(input integer b, input real v);
    integer i;
    real w;
    if (v <= grid[0]) return fvco[b * MAXG];
    if (v >= grid[n_grid - 1]) return fvco[b * MAXG + n_grid - 1];
    i = (seg >= 0 && seg < n_grid - 1) ? seg : 0;
    while (i > 0 && v < grid[i]) i = i - 1;
    while (i < n_grid - 2 && v >= grid[i + 1]) i = i + 1;
    seg = i;
    w = (v - grid[i]) / (grid[i + 1] - grid[i]);
    return fvco[b * MAXG + i] + w * (fvco[b * MAXG + i + 1] - fvco[b * MAXG + i]);
  endfunction

  function real f_of(input real v);
    f_of = f_scale * f_table(band_now, v);
  endfunction

  // K_vco (Hz/V): the table's slope over the segment that holds v (0 outside the grid)
  function real kvco_at(input integer b, input real v);
    integer i;
    kvco_at = 0.0;
    if (v <= grid[0] || v >= grid[n_grid - 1]) return 0.0;
    for (i = 0; i < n_grid - 1; i = i + 1)
      if (v >= grid[i] && v < grid[i + 1])
        kvco_at = f_scale * (fvco[b * MAXG + i + 1] - fvco[b * MAXG + i]) / (grid[i + 1] - grid[i]);
  endfunction

  // ================================================================= filter: exact trajectory between events
  // from the state (vc, vc1) at t_st with the current i_now and the preset as applied (see the header)
  real tr_s0, tr_as, tr_bs, tr_ts, tr_d0, tr_dinf, tr_lam, tr_ctot;
  real r_now = 1.0;          // the series R as the gear switch stands (r_ohm, or r_gear_ohm with gear = 1)
  bit  gear_on = 0, fine_on = 0;   // gear and fine as applied

  task traj_setup;
    real tau_rc;
    tr_ctot = p_c1 + p_c2;
    tau_rc = r_now * p_c1 * p_c2 / tr_ctot;
    tr_s0 = (p_c2 * vc + p_c1 * vc1) / tr_ctot;
    tr_d0 = vc - vc1;
    if (preset_on) begin
      // each node has C / preset_tau to vmid: s relaxes with preset_tau, d with 1/tau_rc + 1/preset_tau
      tr_as = 0.0;
      tr_ts = p_preset_tau;
      tr_bs = vmid_now + i_now * p_preset_tau / tr_ctot - tr_s0;
      tr_lam = 1.0 / tau_rc + 1.0 / p_preset_tau;
    end else begin
      tr_as = i_now / tr_ctot;   // charge conservation: s ramps with the current
      tr_ts = 1.0;
      tr_bs = 0.0;
      tr_lam = 1.0 / tau_rc;
    end
    tr_dinf = i_now / (p_c2 * tr_lam);
  endtask

  // s, d and the integral of vctrl (V s) at t after t_st, from the two exponentials of the trajectory
  task traj_point(input real t, output real sv, output real dv, output real vint);
    real es, ed;
    es = $exp(-t / tr_ts);
    ed = $exp(-tr_lam * t);
    sv = tr_s0 + tr_as * t + tr_bs * (1.0 - es);
    dv = tr_dinf + (tr_d0 - tr_dinf) * ed;
    vint = tr_s0 * t + 0.5 * tr_as * t * t + tr_bs * (t - tr_ts * (1.0 - es))
         + p_c1 / tr_ctot * (tr_dinf * t + (tr_d0 - tr_dinf) * (1.0 - ed) / tr_lam);
  endtask

  // the table segment that holds v: -1 below the grid, n_grid - 1 above it (f held), else i, grid[i] <= v < grid[i+1]
  function integer seg_of(input real v);
    integer i;
    if (v < grid[0]) return -1;
    if (v >= grid[n_grid - 1]) return n_grid - 1;
    i = (seg >= 0 && seg < n_grid - 1) ? seg : 0;
    while (i > 0 && v < grid[i]) i = i - 1;
    while (i < n_grid - 2 && v >= grid[i + 1]) i = i + 1;
    seg = i;
    return i;
  endfunction

  // phase over an interval of length dt (cycles) while vctrl stays inside segment i: f = F_i + K_i vctrl
  // there, so the integral is F_i dt + K_i times the integral of vctrl (dvint), in closed form
  function real seg_phase(input integer i, input real dt, input real dvint);
    integer o;
    real k;
    o = band_now * MAXG;
    if (i < 0) return f_scale * fvco[o] * dt;
    if (i >= n_grid - 1) return f_scale * fvco[o + n_grid - 1] * dt;
    k = (fvco[o + i + 1] - fvco[o + i]) / (grid[i + 1] - grid[i]);
    seg_phase = f_scale * ((fvco[o + i] - k * grid[i]) * dt + k * dvint);
  endfunction

  // the integral of f over [0, len] along the trajectory, exact for the piecewise-linear table. Between events
  // s and d each move monotonically, so vctrl lies between s_lo + c d_lo and s_hi + c d_hi (c = C1 / (C1 + C2));
  // where those bounds share a segment the closed form holds; elsewhere the interval is halved (an explicit
  // stack), down to 1 fs, where the trapezoid rule closes it. Returns s and d at len too.
  real    sk_a [0:63], sk_b [0:63], sk_sa [0:63], sk_sb [0:63], sk_da [0:63], sk_db [0:63], sk_va [0:63], sk_vb [0:63];
  integer sk_depth [0:63];

  task phase_integral(input real len, output real acc, output real s_end, output real d_end);
    integer sp, dep, ia, ib;
    real a, b, m, sa, sb, da, db, va, vb, sm, dm, vm, c, lo, hi, fa, fb;
    c = p_c1 / tr_ctot;
    acc = 0.0;
    traj_point(len, s_end, d_end, vb);
    sp = 0; sk_depth[0] = 0;
    sk_a[0] = 0.0; sk_sa[0] = tr_s0; sk_da[0] = tr_d0; sk_va[0] = 0.0;
    sk_b[0] = len; sk_sb[0] = s_end; sk_db[0] = d_end; sk_vb[0] = vb;
    while (sp >= 0) begin
      a = sk_a[sp]; sa = sk_sa[sp]; da = sk_da[sp]; va = sk_va[sp];
      b = sk_b[sp]; sb = sk_sb[sp]; db = sk_db[sp]; vb = sk_vb[sp];
      dep = sk_depth[sp];
      sp = sp - 1;
      lo = ((sa < sb) ? sa : sb) + c * ((da < db) ? da : db);
      hi = ((sa > sb) ? sa : sb) + c * ((da > db) ? da : db);
      ia = seg_of(lo); ib = seg_of(hi);
      if (ia == ib) acc = acc + seg_phase(ia, b - a, vb - va);
      else if (dep >= 40 || sp >= 60 || (b - a) < 1e-15) begin
        fa = f_of(sa + c * da); fb = f_of(sb + c * db);
        acc = acc + 0.5 * (b - a) * (fa + fb);
      end else begin
        m = 0.5 * (a + b);
        traj_point(m, sm, dm, vm);
        sp = sp + 1; sk_depth[sp] = dep + 1;
        sk_a[sp] = a; sk_sa[sp] = sa; sk_da[sp] = da; sk_va[sp] = va;
        sk_b[sp] = m; sk_sb[sp] = sm; sk_db[sp] = dm; sk_vb[sp] = vm;
        sp = sp + 1; sk_depth[sp] = dep + 1;
        sk_a[sp] = m; sk_sa[sp] = sm; sk_da[sp] = dm; sk_va[sp] = vm;
        sk_b[sp] = b; sk_sb[sp] = sb; sk_db[sp] = db; sk_vb[sp] = vb;
      end
    end
  endtask

  // bring the state (filter, ring phase) from t_st to now, with the currents and switches as applied
  task advance;
    real t, dt, v, w1, s, d, dphi;
    t = now_s();
    if (!loaded || t <= t_st) return;
    dt = t - t_st;
    traj_setup();
    phase_integral(dt, dphi, s, d);
    phi = phi + dphi;
    v = s + p_c1 * d / tr_ctot;
    w1 = s - p_c2 * d / tr_ctot;
    // a pump can't drive its node past a rail
    vc = (v < 0.0) ? 0.0 : (v > p_vdd) ? p_vdd : v;
    vc1 = (w1 < 0.0) ? 0.0 : (w1 > p_vdd) ? p_vdd : w1;
    t_st = t;
    vctrl = vc;
    f_vco = f_of(vc);
  endtask

  // observe: brings vctrl, f_vco and the phase to the present moment (a bench may call it before reading them;
  // the model itself brings them up to date at each of its events, several a reference cycle)
  task observe;
    advance();
  endtask

  // the current into vctrl as the switches stand now (call after advance)
  task update_current;
    real i_ss, i_fll;
    i_ss = (pul_on && ss_en === 1'b1 && en === 1'b1 && bias_ok) ? q_cycle / tau_cycle : 0.0;
    i_fll = 0.0;
    if (fll_en === 1'b1 && en === 1'b1 && bias_ok)
      i_fll = gear_on ? ((up_r ? p_icp_gear_up : 0.0) + (dn_r ? p_icp_gear_dn : 0.0))
            : fine_on ? ((up_r ? p_icp_fine_up : 0.0) + (dn_r ? p_icp_fine_dn : 0.0))
            : ((up_r ? p_icp_up : 0.0) + (dn_r ? p_icp_dn : 0.0));
    i_now = i_ss + i_fll + p_leak;
  endtask

  // wait until the ring phase reaches target; t_cross is when it did (s). Each wait is predicted from the
  // frequency now and covers at most half of the predicted time left (but at least WAIT_STEP_S, or all of it if
  // less), and the phase integral then corrects it, so the crossing is found to within 1e-7 cycles and the task
  // returns at most one last wait after it: a frequency that rises during a wait (a band change, an FLL
  // pulse) can make the phase pass the target early, and the return is then late by that wait's share of the
  // rise (0.2 ns for a rise of 40 % in a wait of WAIT_STEP_S), not by the whole prediction.
  task automatic wait_phase(input real target, output real t_cross);
    real dt;
    bit done;
    done = 0;
    while (!done) begin
      advance();
      if (phi >= target - 1e-7) begin
        t_cross = now_s() - (phi - target) / f_vco;
        done = 1;
      end else begin
        dt = (target - phi) / f_vco;
        if (dt > WAIT_STEP_S) dt = (0.5 * dt > WAIT_STEP_S) ? 0.5 * dt : WAIT_STEP_S;
        #(dt * 1e12 + 0.001);
      end
    end
  endtask

  // ================================================================= start: the parameters, the ring's start
  initial begin
    load_params();
    vctrl = 0.0;
    band_now = code4(band);
    preset_on = (vc_mid === 1'b1);
    gear_on = (gear === 1'b1);
    fine_on = (fine === 1'b1);
    r_now = gear_on ? p_r_gear : p_r;
    if (en === 1'b1) begin             // en high from the start: the bias settles from time 0
      t_bias_ok = p_bias_settle;
      vmid_now = p_vmid;
    end
    f_vco = f_of(0.0);
    update_current();
    $display("drill_core_model: %s (corner %s, %s), f_ref %.6g Hz", params_file, p_corner, p_source, p_fref);
  end

  // disturbances for benches of the logic (none runs unless a bench calls it):
  //   filter_step(dv)   the filter's state (vctrl and vc1) moves by dv at once: a lasting step of the ring's
  //                     frequency, K_vco dv (a charge of dv (C1 + C2) into the filter)
  //   ring_drift(ppm)   every band's curve scaled by (1 + ppm 1e-6) from now on (the ring drifted since its
  //                     calibration)
  //   set_leak(a)       the current into vctrl with both pumps idle becomes a (A)
  //   set_walk(s, seed) from the next sampling edge on, the ring's phase takes a seeded normal step of s (s rms
  //                     of time) at each sampling edge: a random walk of the ring's phase (s = 0 stops it)
  real    walk_sigma_s = 0.0;
  integer walk_seed = 1;

  task filter_step(input real dv);
    wait (loaded);
    advance();
    vc = vc + dv; vc1 = vc1 + dv; vctrl = vc; f_vco = f_of(vc);
  endtask

  task ring_drift(input real ppm);
    wait (loaded);
    advance();
    f_scale = f_scale * (1.0 + ppm * 1e-6);
    f_vco = f_of(vc);
  endtask

  task set_leak(input real a);
    wait (loaded);
    advance();
    p_leak = a;
    update_current();
  endtask

  task set_walk(input real sigma_s, input integer seed);
    walk_sigma_s = sigma_s;
    walk_seed = seed;
  endtask

  // preset_loop: the state of a transistor run's start (see the header); call at time 0 with en = 1
  real pin_t = 0.0, pin_err = 0.0;
  bit  pin_pending = 0;

  task preset_loop(input real vc0, input real vc10, input real f_hz, input real first_err_s, input real t_first_ref_s);
    real t_s1;
    wait (loaded);
    advance();
    vc = vc0; vc1 = vc10; vctrl = vc;
    band_now = code4(band);
    f_scale = 1.0;
    f_scale = f_hz / f_of(vc0);
    bias_ok = 1; t_bias_ok = now_s();
    vmid_now = p_vmid;
    update_current();
    f_vco = f_of(vc);
    // the first smp edge comes at t_s1 = t_first_ref_s + ref_to_smp_s; the locking crossing nearest it must
    // come first_err_s later. The phase is put there at that edge (the sampler moves it by less than a
    // cycle, to the nearest phase with phi = -f_vco first_err_s modulo 1), so that it holds whatever the
    // filter and the leakage did before it; until then it starts as if the ring ran at f_hz.
    t_s1 = t_first_ref_s + p_ref_to_smp;
    phi = -f_hz * first_err_s - f_hz * (t_s1 - now_s());
    pin_t = t_s1;
    pin_err = first_err_s;
    pin_pending = 1;
  endtask

  // ================================================================= bias
  always @(en) begin
    wait (loaded);
    advance();
    if (en === 1'b1) begin
      t_bias_ok = now_s() + p_bias_settle;
      vmid_now = p_vmid;
    end else begin
      bias_ok = 0;
      t_bias_ok = 1e30;
      vmid_now = 0.0;
      // the PFD is held reset
      qa = 0; qb = 0; up_r = 0; dn_r = 0;
      ss_locked = 0;
    end
    update_current();
  end

  initial forever begin
    wait (loaded && en === 1'b1 && !bias_ok && t_bias_ok < 1e29);
    if (now_s() >= t_bias_ok - 1e-15) begin
      advance();
      bias_ok = 1;
      update_current();
    end else #((t_bias_ok - now_s()) * 1e12 + 0.001);
  end

  // ================================================================= reference buffer
  always @(ref_in) if (loaded) ref_clk_r <= #(p_ref_to_clk * 1e12) (ref_in === 1'b1);
  always @(ref_in) if (loaded && meas_samp) smp_r <= #(p_ref_to_smp * 1e12) (ref_in === 1'b1);

  // ================================================================= sampler, pulser and pump
  bit     win_hi_next = 0, win_lo_next = 0;
  reg     win_hi_r = 0, win_lo_r = 0;
  event   win_evt;
  real    t_hist [0:15], phi_hist [0:15];   // the last 16 sampling edges (for mean frequencies)
  integer n_smp = 0;
  real    err_hist [0:LOCK_K-1];
  bit     lin_hist [0:LOCK_K-1];
  integer ss_cycles = 0;                      // consecutive samples with the sub-sampling loop on
  bit     ever_locked = 0, hop_pending = 0, hop_late = 0;
  real    t_hop = 0.0;

  function real wave_at(input real th);      // vsam - vtrip against theta (cycles), periodic, linear
    real x, w;
    integer i, j;
    x = th * n_wave;
    i = $rtoi($floor(x));
    w = x - i;
    i = i % n_wave; if (i < 0) i = i + n_wave;
    j = (i + 1) % n_wave;
    wave_at = wave[i] + w * (wave[j] - wave[i]);
  endfunction

  // mean ring frequency over the last n sampling intervals (0 if there are fewer)
  function real f_mean_over(input integer n);
    integer i0, i1;
    if (n_smp <= n) return 0.0;
    i1 = (n_smp - 1) % 16;
    i0 = (n_smp - 1 - n) % 16;
    f_mean_over = (phi_hist[i1] - phi_hist[i0]) / (t_hist[i1] - t_hist[i0]);
  endfunction

  // the reference frequency as the smp edges give it, over the last n intervals (f_ref_hz before there are n)
  function real f_ref_over(input integer n);
    if (n_smp <= n) return p_fref;
    f_ref_over = n / (t_hist[(n_smp - 1) % 16] - t_hist[(n_smp - 1 - n) % 16]);
  endfunction

  always @(posedge smp_r) begin : sampler
    real th, v, late, q, t, lo, hi, f_target;
    integer c, i, k;
    bit lin, all_lin;
    advance();
    t = now_s();
    c = code4(trim);
    if (pin_pending && t > pin_t - 1e-12) begin     // preset_loop's first sampling error
      pin_pending = 0;
      phi = $floor(phi + pin_err * f_vco + 0.5) - pin_err * f_vco;
    end
    if (walk_sigma_s > 0.0)                          // a bench's seeded random walk of the ring's phase
      phi = phi + walk_sigma_s * f_vco * ($dist_normal(walk_seed, 0, 1000000) * 1e-6);
    th = phi - $floor(phi);
    // the sample is osc one aperture after the smp edge (the sampler's switch opens aperture_s late)
    v = wave_at(th + p_aperture * f_vco);
    late = (th < 0.5) ? th / f_vco : (th - 1.0) / f_vco;   // smp after osc's nearest locking crossing
    samp_err_s = -late;
    // the transfer onto vsam: u = (1 - m) v + m u_prev (the first sample: u = v)
    if (u_valid) u_sam = (1.0 - p_sam_mem) * v + p_sam_mem * u_sam;
    else u_sam = v;
    u_valid = 1;
    // Q = clip(q0 + kpd aperture + G u, qsat_neg, qsat_pos), G = kpd / |sr_lock| (C/V): q0 is the charge at
    // zero lateness of the smp edge, so the pump's own (residual) offset at the aperture's sample is
    // q0 + kpd aperture, and the lock point stays at lateness q0 / kpd
    if (!meas_code[c] && ss_en === 1'b1)
      $fatal(1, "drill_core_model: %s: a sample at trim %0d with ss_en = 1, whose detector-and-pump entries are not measured ('-')",
             params_file, c);
    q = meas_code[c] ? q0[c] + kpd[c] * p_aperture + kpd[c] / (-p_sr_lock) * u_sam : 0.0;
    lin = meas_code[c] && (q > qsat_neg[c] && q < qsat_pos[c] && (th < 0.25 || th > 0.75));
    // the window detector (drill_lockdet) compares vsam - vtrip with its thresholds late in the hold
    win_hi_next = (u_sam > p_win_hi);
    win_lo_next = (u_sam < p_win_lo);
    -> win_evt;
    if (meas_code[c] && q > qsat_pos[c]) q = qsat_pos[c];
    if (meas_code[c] && q < qsat_neg[c]) q = qsat_neg[c];
    q_cycle = q;
    tau_cycle = meas_code[c] ? tau_pul[c] : 1e-9;
    -> pul_evt;
    // bookkeeping: mean frequencies, lock, hops
    k = n_smp % 16;
    t_hist[k] = t; phi_hist[k] = phi;
    n_smp = n_smp + 1;
    f_mean_hz = f_mean_over(1);
    ss_harmonic = (n_smp > 1) ? $rtoi(f_mean_hz / f_ref_over(1) + 0.5) : 0;
    err_hist[(n_smp - 1) % LOCK_K] = samp_err_s;
    lin_hist[(n_smp - 1) % LOCK_K] = lin;
    if (ss_en === 1'b1 && en === 1'b1 && bias_ok) ss_cycles = ss_cycles + 1; else ss_cycles = 0;
    if (ss_cycles >= LOCK_K) begin
      all_lin = 1; lo = 1.0; hi = -1.0;
      for (i = 0; i < LOCK_K; i = i + 1) begin
        if (!lin_hist[i]) all_lin = 0;
        if (err_hist[i] < lo) lo = err_hist[i];
        if (err_hist[i] > hi) hi = err_hist[i];
      end
      ss_locked = all_lin && (hi - lo <= LOCK_PP_S);
    end else ss_locked = 0;
    f_target = (16 + code4(nsel)) * f_ref_over(1);   // N f_ref, f_ref as the smp edges give it
    if (ss_locked && n_smp > 1 && f_mean_hz > (1.0 - HOP_FREQ_TOL) * f_target && f_mean_hz < (1.0 + HOP_FREQ_TOL) * f_target) begin
      ever_locked = 1;
      if (hop_pending) begin
        hop_pending = 0;
        last_hop_s = t - t_hop;
        if (last_hop_s > worst_hop_s) worst_hop_s = last_hop_s;
        assert (!hop_check_en || hop_late || last_hop_s <= hop_limit_s)
          else fail($sformatf("hop took %.3f us to sub-sampling lock, more than %.3f us", last_hop_s * 1e6, hop_limit_s * 1e6));
      end
    end
    if (hop_pending && hop_check_en && !hop_late) begin
      assert (t - t_hop <= hop_limit_s)
        else fail($sformatf("hop to N = %0d: no sub-sampling lock within %.3f us", 16 + code4(nsel), hop_limit_s * 1e6));
      if (t - t_hop > hop_limit_s) hop_late = 1;
    end
    -> sampled;
  end

  // the window detector's outputs: its latches (win_hi_q, win_lo_q) take a decision win_strobe_s after the
  // sampling edge while its enable (en, as drill_core wires it) is high and hold it; the outputs give the latches
  // while en is high and are low while it is low. After ss_en rises (a handover) the first win_blind_samples
  // decisions are not made (the sample at the handover's own reference edge, taken just before ss_en rises, is
  // the first of them), so the outputs keep the latches' state from before until then.
  bit     win_hi_q = 0, win_lo_q = 0;
  integer win_blind_left = 0;
  assign win_hi = win_hi_r;
  assign win_lo = win_lo_r;
  always @(win_evt) begin
    if (!meas_win) begin
      win_hi_r = (en === 1'b1) ? 1'bx : 1'b0;   // the window detector's keys are not measured ('-')
      win_lo_r = (en === 1'b1) ? 1'bx : 1'b0;
    end else begin
      #(p_win_strobe * 1e12);
      if (en === 1'b1) begin
        if (win_blind_left > 0) win_blind_left = win_blind_left - 1;
        else begin
          win_hi_q = win_hi_next;
          win_lo_q = win_lo_next;
        end
      end
      win_hi_r = (en === 1'b1) && win_hi_q;
      win_lo_r = (en === 1'b1) && win_lo_q;
    end
  end
  always @(negedge en) begin
    win_hi_r = 0;
    win_lo_r = 0;
  end
  always @(posedge en) if (loaded && meas_win) begin
    win_hi_r = win_hi_q;
    win_lo_r = win_lo_q;
  end
  always @(posedge ss_en) if (loaded && meas_win) win_blind_left = $rtoi(p_win_blind);

  // without reference edges there is no sub-sampling lock; a hop's time keeps running
  initial forever begin : reference_watch
    integer n;
    n = n_smp;
    #(2.5e12 / (p_fref > 0.0 ? p_fref : 40e6));
    if (loaded && n_smp == n) begin
      ss_locked = 0;
      ss_cycles = 0;
      if (hop_pending && hop_check_en && !hop_late && now_s() - t_hop > hop_limit_s) begin
        hop_late = 1;
        fail($sformatf("hop to N = %0d: no sub-sampling lock within %.3f us (no reference)", 16 + code4(nsel),
                       hop_limit_s * 1e6));
      end
    end
  end

  // the pump's pulse window of this cycle
  always @(pul_evt) begin
    #(p_pul_start * 1e12);
    advance(); pul_on = 1; update_current();
    #(tau_cycle * 1e12);
    advance(); pul_on = 0; update_current();
  end

  // ================================================================= PFD and FLL pump
  always @(posedge ref_clk_r) if (en === 1'b1) begin
    if (!qa) begin qa = 1; ta = now_s(); -> qa_set; end
    if (qb) pfd_reset();
  end

  always @(posedge div_r) if (en === 1'b1) begin
    if (!qb) begin qb = 1; tb = now_s(); -> qb_set; end
    if (qa) pfd_reset();
  end

  // both flip-flops set: the later edge ends the cycle; an output that has risen falls when its width,
  // pfd_wmin_s + pfd_slope (|dt| - dead zone), is reached; one that has not risen (inside the dead zone) never does
  task pfd_reset;
    if (up_r) begin up_fall_s = ta + p_dz_up + p_pfd_wmin + p_pfd_slope * (tb - ta - p_dz_up); -> up_fall_evt; end
    if (dn_r) begin dn_fall_s = tb + p_dz_dn + p_pfd_wmin + p_pfd_slope * (ta - tb - p_dz_dn); -> dn_fall_evt; end
    qa = 0; qb = 0;
  endtask

  always @(qa_set) begin
    #(p_dz_up * 1e12);
    if (qa && en === 1'b1) begin advance(); up_r = 1; update_current(); end
  end

  always @(qb_set) begin
    #(p_dz_dn * 1e12);
    if (qb && en === 1'b1) begin advance(); dn_r = 1; update_current(); end
  end

  always @(up_fall_evt) begin
    if (up_fall_s > now_s()) #((up_fall_s - now_s()) * 1e12);
    advance(); up_r = 0; update_current();
  end

  always @(dn_fall_evt) begin
    if (dn_fall_s > now_s()) #((dn_fall_s - now_s()) * 1e12);
    advance(); dn_r = 0; update_current();
  end

  // the PFD's pulses for the logic (drill_pfd's stretched outputs, the ports up and dn): each pump pulse (up_r,
  // dn_r) gives one pulse that rises with it and lasts PFD_STRETCH_S, or as long as the pump pulse if that is
  // longer; after it falls the stretcher is shut for PFD_STRETCH_S, and a pump pulse that rises in that time
  // gives its pulse when the time is over if it is still high, else none
  task automatic stretch(input integer side);   // side 0: up_r -> upl_r, 1: dn_r -> dnl_r
    real t_free;
    t_free = 0.0;
    forever begin
      wait ((side == 0 ? up_r : dn_r) === 1'b1);
      if (now_s() < t_free) #((t_free - now_s()) * 1e12);
      if ((side == 0 ? up_r : dn_r) === 1'b1) begin
        if (side == 0) upl_r = 1; else dnl_r = 1;
        #(PFD_STRETCH_S * 1e12);
        wait ((side == 0 ? up_r : dn_r) !== 1'b1);
        if (side == 0) upl_r = 0; else dnl_r = 0;
        t_free = now_s() + PFD_STRETCH_S;
      end
    end
  endtask

  initial stretch(0);
  initial stretch(1);

  // ================================================================= divider
  initial begin : divider
    real t_c, k0, t_rd;
    integer n_cur;
    wait (loaded);
    #0.001;
    advance();
    k0 = $floor(phi) + CK_PHASE;          // a ck rising edge: an output period starts here
    n_cur = 16 + code4(nsel);
    forever begin
      wait_phase(k0 + n_cur, t_c);
      k0 = k0 + n_cur;
      // div_out rises div_delay_s after this ck edge and stays high about half the period (wait_phase returns
      // within one short wait of the edge, well inside div_delay_s; an edge that could not be placed stops the run)
      if (t_c + p_div_delay <= now_s())
        $fatal(1, "drill_core_model: the divider's ck edge at %.3f ns was found after its div_out edge was due",
               t_c * 1e9);
      div_r <= #((t_c + p_div_delay - now_s()) * 1e12) 1'b1;
      div_r <= #((t_c + p_div_delay + (n_cur / 2) / f_vco - now_s()) * 1e12) 1'b0;
      // the modulus window that leaves the last cell with this rising div_out edge reads the program bits for
      // the period that began at t_c: two ck periods after the edge (before the first cell's read)
      t_rd = t_c + p_div_delay + 2.0 / f_vco;
      if (t_rd >= t_c + 16.0 / f_vco)
        $fatal(1, "drill_core_model: div_delay_s (%.3g s) leaves no time to read nsel within the period", p_div_delay);
      if (t_rd > now_s()) #((t_rd - now_s()) * 1e12);
      n_cur = 16 + code4(nsel);
    end
  end

  // ================================================================= clock buffer and its gate
  // ck edges for the gate: every CK_ANCHOR-th edge is found on the ring's phase (wait_phase); the ones between
  // are placed from that anchor's phase and frequency, which keeps them within a few ps of the phase (the
  // frequency moves by about 1e-3 within a reference cycle) at a fraction of the cost
  real    ck_phi_anchor = 0.0, ck_t_anchor = 0.0, ck_f_anchor = 1.0;
  integer ck_since = 0;

  task ck_edge_wait(input real target);
    real t_c, t;
    if (ck_since >= CK_ANCHOR) begin
      wait_phase(target, t_c);
      ck_phi_anchor = target; ck_t_anchor = t_c; ck_f_anchor = f_vco;
      ck_since = 0;
    end else begin
      t = ck_t_anchor + (target - ck_phi_anchor) / ck_f_anchor;
      if (t > now_s()) #((t - now_s()) * 1e12);
      ck_since = ck_since + 1;
    end
  endtask

  initial begin : clock_gate
    real k_fall;
    wait (loaded);
    forever begin
      if (!(clk_en === 1'b1 || en_s1 || en_s2 || gate_q)) @(posedge clk_en);   // shut and idle: no ck edges needed
      advance();
      k_fall = $floor(phi - CK_PHASE - 0.5) + 1.0 + CK_PHASE + 0.5;        // the next falling ck edge
      ck_since = CK_ANCHOR;
      while (clk_en === 1'b1 || en_s1 || en_s2 || gate_q) begin
        ck_edge_wait(k_fall);
        // ck falls (ckb rises): the cell passes a whole high phase of ckb if its latch holds 1; the flops shift
        clk_out_r = gate_q;
        en_s2 = en_s1;
        en_s1 = (clk_en === 1'b1);
        ck_edge_wait(k_fall + 0.5);
        // ck rises (ckb falls): the pulse ends; the latch is transparent while ckb is low
        clk_out_r = 0;
        gate_q = en_s2;
        k_fall = k_fall + 1.0;
      end
    end
  end

  // ================================================================= codes and enables
  always @(band) begin
    wait (loaded);
    advance();
    band_now = code4(band);
    f_vco = f_of(vc);
  end

  always @(vc_mid or ss_en or fll_en or en) begin : switches
    wait (loaded);
    advance();
    preset_on = (vc_mid === 1'b1);
    if (ss_en !== 1'b1) ss_locked = 0;
    update_current();
  end

  // the gear (drill_lpf's switch across three quarters of R, drill_fllcp's leg of twelve units) and the fine
  // current (drill_fllcp at a quarter): the state is brought to now with the old setting, then the new one holds;
  // the switch's opening leaves the lasting step gear_step_v on vctrl and vc1 (its charge, mostly on C1)
  always @(gear or fine) begin : gear_switch
    bit g;
    wait (loaded);
    advance();
    g = (gear === 1'b1);
    if (gear_on && !g) begin
      vc = vc + p_gear_step; vc1 = vc1 + p_gear_step; vctrl = vc; f_vco = f_of(vc);
    end
    gear_on = g;
    fine_on = (fine === 1'b1);
    r_now = gear_on ? p_r_gear : p_r;
    update_current();
  end

  // handover: ss_en rising, or fll_en falling while ss_en = 1
  real t_ss_rise = -1.0, t_last_handover = -1.0;

  // the detector's charge of one cycle against the sampling phase theta (cycles after the locking crossing)
  function real q_at(input integer c, input real th, input real f);
    real q;
    q = q0[c] + kpd[c] * p_aperture + kpd[c] / (-p_sr_lock) * wave_at(th - $floor(th) + p_aperture * f);
    q_at = (q > qsat_pos[c]) ? qsat_pos[c] : (q < qsat_neg[c]) ? qsat_neg[c] : q;
  endfunction

  function real q_of_theta(input integer c, input real th);
    q_of_theta = q_at(c, th, f_vco);
  endfunction

  // the model's own detector gain at its lock point, over kpd: -dQ/d(lateness) at the settled charge's zero
  // (within a quarter period of the locking crossing), at kpd_cal_f_hz, over kpd of the code (1 when the
  // model's sample sits on the part of the wave whose slope is sr_lock_v_per_s, as kpd was measured)
  function real gain_ratio(input integer c);
    real h, ths, f, d;
    integer i, n;
    f = p_kpd_cal_f;
    n = 64 * n_wave; h = 1.0 / n;
    ths = 1e9;
    for (i = -n / 4; i < n / 4; i = i + 1)
      if (ths > 1e8 && q_at(c, i * h, f) >= 0.0 && q_at(c, (i + 1) * h, f) < 0.0)
        ths = i * h + h * q_at(c, i * h, f) / (q_at(c, i * h, f) - q_at(c, (i + 1) * h, f));
    if (ths > 1e8) return 0.0;
    d = 0.25 / n_wave;                       // a quarter of a wave step either side
    gain_ratio = -(q_at(c, ths + d, f) - q_at(c, ths - d, f)) / (2.0 * d / f) / kpd[c];
  endfunction

  // prints the gain ratio of every code (the bench reads these lines)
  task report_gain;
    integer c;
    wait (loaded);
    for (c = 0; c < 16; c = c + 1)
      if (meas_code[c]) $display("MODELGAIN %0d ratio=%.5f lock_ps=%.3f", c, gain_ratio(c), 1e12 * q0[c] / kpd[c]);
  endtask

  // the sampler's capture range (see the header): df_lock = df_p + sqrt(2 r A)
  function real capture_range_hz(input integer c, input integer b, input real v);
    real qs, is_, k, ctot, dfp, r, a_fwd, a_bwd, th, q, h, ths;
    integer i, n;
    bit fwd_on, bwd_on;
    if (!meas_code[c])
      $fatal(1, "drill_core_model: %s: the capture range at trim %0d, whose detector-and-pump entries are not measured ('-')",
             params_file, c);
    qs = (qsat_pos[c] < -qsat_neg[c]) ? qsat_pos[c] : -qsat_neg[c];
    is_ = qs * p_fref;
    k = kvco_at(b, v);
    ctot = p_c1 + p_c2;
    dfp = k * is_ * p_r * (p_c1 / ctot) * (p_c1 / ctot);
    r = k * is_ / ctot;
    // the stable point theta_s: where Q falls through zero, within a quarter period of the locking crossing
    n = 8 * n_wave; h = 1.0 / n;
    ths = 0.0;
    for (i = -n / 4; i < n / 4; i = i + 1)
      if (q_of_theta(c, i * h) >= 0.0 && q_of_theta(c, (i + 1) * h) < 0.0) ths = (i + 0.5) * h;
    // A: the detector's area, in units of Q_s, from theta_s to the unstable crossing, on the nearer side:
    // forward (the ring fast, theta growing, Q < 0 slowing it) and backward (Q > 0)
    a_fwd = 0.0; a_bwd = 0.0; fwd_on = 1; bwd_on = 1;
    for (i = 0; i < n; i = i + 1) begin
      th = (i + 0.5) * h;
      q = q_of_theta(c, ths + th);
      if (fwd_on && q <= 0.0) a_fwd = a_fwd - q / qs * h; else fwd_on = 0;
      q = q_of_theta(c, ths - th);
      if (bwd_on && q >= 0.0) a_bwd = a_bwd + q / qs * h; else bwd_on = 0;
    end
    capture_range_hz = dfp + $sqrt(2.0 * r * ((a_fwd < a_bwd) ? a_fwd : a_bwd));
  endfunction

  // omega_c ~ beta R 2 pi K_vco, beta = kpd (f / kpd_cal_f) / (2 pi f T_ref) (the architecture's loop gain)
  function real loop_wc(input integer c, input integer b, input real v);
    real beta;
    beta = kpd[c] / p_kpd_cal_f * p_fref / (2.0 * PI);
    loop_wc = beta * p_r * 2.0 * PI * kvco_at(b, v);
  endfunction

  task check_handover(input string what);
    real fm, f_target;
    integer n;
    string why;
    if (!handover_check_en || now_s() == t_last_handover) return;   // one check for ss_en and fll_en together
    t_last_handover = now_s();
    n = 16 + code4(nsel);
    f_target = n * f_ref_over(HANDOVER_CYCLES);
    fm = f_mean_over(HANDOVER_CYCLES);
    capture_hz = capture_range_hz(code4(trim), band_now, vc);
    why = "";
    if (!bias_ok) why = "before the bias has settled";
    else if (vc_mid === 1'b1) why = "with vc_mid = 1";
    else if (fm == 0.0) why = $sformatf("before %0d reference cycles have been seen", HANDOVER_CYCLES);
    else if (fm - f_target > capture_hz || f_target - fm > capture_hz)
      why = $sformatf("%.3f MHz from N f_ref = %.3f MHz (N = %0d), outside the sampler's capture range %.3f MHz",
                      (fm - f_target) / 1e6, f_target / 1e6, n, capture_hz / 1e6);
    assert (why == "") else fail({what, " ", why});
  endtask

  always @(posedge ss_en) begin
    wait (loaded);
    if (!meas_samp)
      $fatal(1, "drill_core_model: %s: ss_en rose, but the sampler's keys are not measured ('-')", params_file);
    t_ss_rise = now_s();
    #0.001;   // the values that the same edge of the logic set
    check_handover("handover (ss_en rising)");
  end

  always @(negedge fll_en) begin
    wait (loaded);
    #0.001;
    if (ss_en === 1'b1) check_handover("handover (fll_en falling with ss_en = 1)");
  end

  // hop timing: band and nsel move only with the sub-sampling loop open; a hop must regain lock in time
  always @(band or nsel) begin : code_change
    real t;
    wait (loaded);
    t = now_s();
    #0.001;
    assert (t == 0.0 || ss_en !== 1'b1 || t_ss_rise >= t)
      else fail($sformatf("band or nsel changed with ss_en = 1 (band %0d, nsel %0d)", code4(band), code4(nsel)));
  end

  // a hop starts at the first nsel change after a lock; the changes that come before it ends (another channel
  // written, or a calibration started, while it runs) belong to that hop and do not restart its time
  always @(nsel) begin
    wait (loaded);
    if (ever_locked && !hop_pending) begin
      hop_pending = 1; hop_late = 0;
      t_hop = now_s();
      hop_count = hop_count + 1;
    end
  end

endmodule

// sabit_channel: real-number model of one SABIT channel
//
// From the SiPM's current to the output's edges, in deviations from the channel's rest. Every number comes
// from the parameter file (set_param), which benches/model.tcl writes from block runs at one corner.
//
//   SiPM         i(t) = I0 npe (1 - exp(-t/tau1)) exp(-t/tau2),   I0 = q / (tau2 - tau1 tau2 / (tau1 + tau2))
//   preamplifier pout_lin(s) = -Zt(s) i(s),   Zt(s) = Z0 prod(1 - s/z) / prod(1 - s/p)   (SiPM, bond wire, preamp)
//                pout = -clip(-pout_lin),     clip(x) = x / (1 + (x/Vc)^m)^(1/m) for a falling pout
//   coupling     (Cc + Cpb) dpb/dt = Cc dpout/dt + Ib - Imb(pb) - (pb - cin)/Rsh
//                Imb(v) = Is ln^2(1 + exp((v - v0) / (2 vs)))   (the restorer's pull-down against its pull-up Ib:
//                exponential below v0, square law above; vs is n Vt over the gain to Mb's gate, its dynamics left out)
//   shaping      (C1 + dC(vd)) dcin/dt = (pb - cin)/Rsh - i2,  i2 = (cin - vc2)/R2,  C2 dvc2/dt = i2
//                (the comparator's input: C1, and R2 in series with C2, fitted at vd = vdr)
//                dC(vd) = Cb (w(vdr) - w(vd)),  w(vd) = (1 + tanh((vd - wvd0)/wvw)) / 2,  vd = vth - cin
//                (its low-frequency capacitance against the pair's state: it falls as cin's side takes the
//                tail current and the common source follows cin)
//   noise        n = gaussian noise through two real poles at fc, rms sigma, added at the comparator's input
//                (stepped exactly: n1' = a n1 + b w, n2' = a n2 + (1 - a) n1', a = exp(-2 pi fc dt))
//   comparator   x = vd - n - vos
//                tau dxa/dt = x - xa
//                dcout/dt = k vw tanh((xa - F^-1(cout)) / vw),  k = kr rising, kf falling
//                F: cout against x at DC (a table)
//   buffer       out rises td_r after cout rises through vm_r, falls td_f after it falls through vm_f
//   threshold    vth = thr_off - code x lsb in the DAC's mode (thr_vth), else the bench's voltage;
//                thr_off = V(vthc) - V(cin) at code 0 at rest (the replica's offset), lsb the DAC's end-point step
//
// Fine steps: the modes exactly, the rest by Heun; where h J > 1 cout's step is (1 - exp(-h J)) / J, J its own
// stiffness -d(dcout/dt)/dcout, since the flat ends of F make it stiff.
//
// Time steps: fine (dt_fine) from each event until the comparator is back at rest and cin above its rest;
// then coarse (dt_coarse) with cin, the pair and the comparator at their quasi-static values; then, once
// every deviation is below tol_v, the idle time to the next event is jumped: the preamplifier's modes
// decay exactly, the coupling's residue by exp(-gap/tau_hp). Noise is simulated in the fine windows only;
// between them the channel rests, and idle_crossings() gives the expected number of noise triggers there.

module sabit_channel;

  // ---- stepping
  real dt_fine   = 100e-12;    // s, fine step
  real dt_coarse = 5e-9;       // s, coarse step
  real t_fine    = 5e-9;       // s, fine steps at least this long after each event
  real tol_v     = 10e-6;      // V, a deviation below this is at rest
  real tol_fine  = 1e-3;       // V, cin more than this below rest keeps the fine step
  real tol_cout  = 20e-3;      // V, cout more than this off its DC value keeps the fine step

  localparam int NP = 12;      // most preamplifier poles (a complex pair counts once)
  localparam int NZ = 12;      // most zeros
  localparam int NT = 128;     // most points of the comparator's DC table
  localparam int NI = 512;     // points of F^-1 on a uniform grid of cout
  localparam int NM = NP + 2;  // modes: preamplifier poles and the SiPM's two

  // ---- parameters
  real sipm_q_c, sipm_tau1_s, sipm_tau2_s;
  real pre_zt_ohm, pre_clip_v, pre_clip_m;
  integer pre_np, pre_nz;
  real pre_p_re[1:NP], pre_p_im[1:NP], pre_z_re[1:NZ], pre_z_im[1:NZ];
  real acc_cc_f, acc_cpb_f, acc_rsh_ohm, mb_ib_a, mb_v0_v, mb_vs_v, cin_rest_v;
  real cmp_c1_f, cmp_c2_f, cmp_r2_ohm, cmp_cb_f, cmp_vdr_v, cmp_wvd0_v, cmp_wvw_v;
  real cmp_vos_v, cmp_kr_hz, cmp_kf_hz, cmp_tau_s, cmp_vw_v;
  integer cmp_dc_n;
  real cmp_dc_x[1:NT], cmp_dc_out[1:NT];
  real buf_vm_rise_v, buf_vm_fall_v, buf_td_rise_s, buf_td_fall_s;
  real noise_rms_v, noise_fc_hz;
  real vth_pre_v;
  real thr_off_v, thr_lsb_v;         // the DAC: vthc - cin at rest = thr_off_v - code x thr_lsb_v

  // which named parameters were given
  string given[$];

  // ---- derived
  real i0, mb_is, k_cc, gmb, tau_hp;
  integer nm;                        // modes in use
  real q_re[1:NM], q_im[1:NM];       // mode rates (1/s)
  real r_re[1:NM], r_im[1:NM];       // residues: pout_lin per photoelectron = sum w Re(r exp(q t))
  real wt[1:NM];                     // 1 for a real mode, 2 for a complex pair
  integer nm_real;                   // modes 1 to nm_real are real
  real s_q_re[1:NM], s_q_im[1:NM], s_r_re[1:NM], s_r_im[1:NM], s_wt[1:NM];
  real e_re[1:NM], e_im[1:NM];       // exp(q dt_fine)
  real ec_re[1:NM], ec_im[1:NM];     // exp(q dt_coarse)
  real inv_c0, inv_dc;               // F^-1 grid: cout = inv_c0 + k inv_dc
  real inv_x[0:NI-1];
  real nz_a, nz_b, nz_v1;            // noise poles over dt_fine: decay, drive, variance of the first
  real p_last;                       // pout at the present time
  real w_r;                          // w(vdr)
  real r_2vs, r_wvw, r_vw, r_dc, r_rsh, r_r2, r_c2, r_ccp, r_tau;         // reciprocals
  real d_u, d_cin, d_vc2, d_xa, d_cout, j_cout;                           // derivatives

  // ---- state (deviations from rest, except cout and the output)
  real t;                            // s
  real m_re[1:NM], m_im[1:NM];       // modal state of the preamplifier's output
  real u;                            // pb - k_cc pout
  real cin, vc2;                     // shaping
  real xa, cout;                     // comparator
  real n1, n2;                       // noise poles
  integer out;                       // buffer output, 0 or 1
  integer out_rest;                  // its state at rest
  real vth;                          // threshold, relative to cin's rest
  integer noise_on;
  integer seed;
  real cin_min;                      // lowest cin since reset
  integer steps_fine, steps_coarse, jumps;

  // events of a run (s, rising order; photoelectrons), filled by the driver
  real ev_t[$];
  integer ev_n[$];
  // output edges of the last run (s)
  real rise_t[$], fall_t[$];
  // a file for the waveform (t, pout, cin, cout, out), 0 for none
  integer trace_fd = 0;

  // ===================================================================== parameters

  function automatic int set_param(input string name, input real v);
    int k;
    set_param = 1;
    if      (name == "sipm_q_c")      sipm_q_c = v;
    else if (name == "sipm_tau1_s")   sipm_tau1_s = v;
    else if (name == "sipm_tau2_s")   sipm_tau2_s = v;
    else if (name == "pre_zt_ohm")    pre_zt_ohm = v;
    else if (name == "pre_clip_v")    pre_clip_v = v;
    else if (name == "pre_clip_m")    pre_clip_m = v;
    else if (name == "pre_np")        pre_np = $rtoi(v);
    else if (name == "pre_nz")        pre_nz = $rtoi(v);
    else if (name == "acc_cc_f")      acc_cc_f = v;
    else if (name == "acc_cpb_f")     acc_cpb_f = v;
    else if (name == "acc_rsh_ohm")   acc_rsh_ohm = v;
    else if (name == "mb_ib_a")       mb_ib_a = v;
    else if (name == "mb_v0_v")       mb_v0_v = v;
    else if (name == "mb_vs_v")       mb_vs_v = v;
    else if (name == "cin_rest_v")    cin_rest_v = v;
    else if (name == "cmp_c1_f")      cmp_c1_f = v;
    else if (name == "cmp_c2_f")      cmp_c2_f = v;
    else if (name == "cmp_r2_ohm")    cmp_r2_ohm = v;
    else if (name == "cmp_cb_f")      cmp_cb_f = v;
    else if (name == "cmp_vdr_v")     cmp_vdr_v = v;
    else if (name == "cmp_wvd0_v")    cmp_wvd0_v = v;
    else if (name == "cmp_wvw_v")     cmp_wvw_v = v;
    else if (name == "cmp_vos_v")     cmp_vos_v = v;
    else if (name == "cmp_kr_hz")     cmp_kr_hz = v;
    else if (name == "cmp_kf_hz")     cmp_kf_hz = v;
    else if (name == "cmp_tau_s")     cmp_tau_s = v;
    else if (name == "cmp_vw_v")      cmp_vw_v = v;
    else if (name == "cmp_dc_n")      cmp_dc_n = $rtoi(v);
    else if (name == "buf_vm_rise_v") buf_vm_rise_v = v;
    else if (name == "buf_vm_fall_v") buf_vm_fall_v = v;
    else if (name == "buf_td_rise_s") buf_td_rise_s = v;
    else if (name == "buf_td_fall_s") buf_td_fall_s = v;
    else if (name == "noise_rms_v")   noise_rms_v = v;
    else if (name == "noise_fc_hz")   noise_fc_hz = v;
    else if (name == "vth_pre_v")     vth_pre_v = v;
    else if (name == "thr_off_v")     thr_off_v = v;
    else if (name == "thr_lsb_v")     thr_lsb_v = v;
    else begin
      set_param = 0;
      for (k = 1; k <= NP; k++) begin
        if (name == $sformatf("pre_p%0d_re_hz", k)) begin pre_p_re[k] = v; set_param = 1; end
        if (name == $sformatf("pre_p%0d_im_hz", k)) begin pre_p_im[k] = v; set_param = 1; end
      end
      for (k = 1; k <= NZ; k++) begin
        if (name == $sformatf("pre_z%0d_re_hz", k)) begin pre_z_re[k] = v; set_param = 1; end
        if (name == $sformatf("pre_z%0d_im_hz", k)) begin pre_z_im[k] = v; set_param = 1; end
      end
      for (k = 1; k <= NT; k++) begin
        if (name == $sformatf("cmp_dc%0d_x_v", k))   begin cmp_dc_x[k] = v; set_param = 1; end
        if (name == $sformatf("cmp_dc%0d_out_v", k)) begin cmp_dc_out[k] = v; set_param = 1; end
      end
    end
    if ((name == "pre_np" || name == "pre_nz" || name == "cmp_dc_n") && v != $rtoi(v))
      set_param = 3;                                            // a count that is not whole
    if (set_param == 1) begin
      foreach (given[i]) if (given[i] == name) set_param = 2;   // given twice
      if (set_param == 1) given.push_back(name);
    end
  endfunction

  function automatic int has(input string name);
    has = 0;
    foreach (given[i]) if (given[i] == name) has = 1;
  endfunction

  // a missing, repeated or out-of-range parameter stops the run
  task automatic need(input string name);
    if (!has(name)) $fatal(1, "sabit_channel: parameter %s is missing", name);
  endtask

  task automatic need_pos(input string name, input real v);
    need(name);
    if (!(v > 0.0)) $fatal(1, "sabit_channel: parameter %s = %g must be positive", name, v);
  endtask

  // ===================================================================== complex arithmetic

  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real d;
    d = br * br + bi * bi;
    if (d == 0.0) $fatal(1, "sabit_channel: division by zero in the preamplifier's residues");
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask

  task automatic cexp(input real ar, ai, output real cr, ci);
    real m;
    m = $exp(ar);
    cr = m * $cos(ai);
    ci = m * $sin(ai);
  endtask

  // ===================================================================== derived quantities

  // Zt's poles and zeros as a list with conjugates: s = 2 pi (re + j im)
  integer all_np, all_nz;
  real ap_re[1:2*NP], ap_im[1:2*NP], az_re[1:2*NZ], az_im[1:2*NZ];
  integer ap_rep[1:2*NP];            // 1 for the pole of a pair that stands for both

  // prod over zeros of (1 - s/z) / prod over poles except skip of (1 - s/p), at s
  task automatic zt_ratio(input real sr, si, input integer skip, output real hr, hi);
    integer k;
    real tr, ti, dr, di;
    hr = 1.0; hi = 0.0;
    for (k = 1; k <= all_nz; k++) begin
      cdiv(sr, si, az_re[k], az_im[k], tr, ti);
      cmul(hr, hi, 1.0 - tr, -ti, hr, hi);
    end
    for (k = 1; k <= all_np; k++) begin
      if (k == skip) continue;
      cdiv(sr, si, ap_re[k], ap_im[k], tr, ti);
      cdiv(hr, hi, 1.0 - tr, -ti, hr, hi);
    end
  endtask

  task automatic prepare();
    integer k, j;
    real a2, af, hr, hi, tr, ti, x, c, w, s1, s2;
    // every parameter
    need_pos("sipm_q_c", sipm_q_c); need_pos("sipm_tau1_s", sipm_tau1_s); need_pos("sipm_tau2_s", sipm_tau2_s);
    need_pos("pre_zt_ohm", pre_zt_ohm); need_pos("pre_clip_v", pre_clip_v); need_pos("pre_clip_m", pre_clip_m);
    need("pre_np"); need("pre_nz");
    if (pre_np < 1 || pre_np > NP) $fatal(1, "sabit_channel: pre_np = %0d, want 1 to %0d", pre_np, NP);
    if (pre_nz < 0 || pre_nz > NZ) $fatal(1, "sabit_channel: pre_nz = %0d, want 0 to %0d", pre_nz, NZ);
    need_pos("acc_cc_f", acc_cc_f); need_pos("acc_cpb_f", acc_cpb_f); need_pos("acc_rsh_ohm", acc_rsh_ohm);
    need_pos("mb_ib_a", mb_ib_a); need("mb_v0_v"); need_pos("mb_vs_v", mb_vs_v); need_pos("cin_rest_v", cin_rest_v);
    need_pos("cmp_c1_f", cmp_c1_f); need_pos("cmp_c2_f", cmp_c2_f); need_pos("cmp_r2_ohm", cmp_r2_ohm);
    need("cmp_cb_f"); need("cmp_vdr_v"); need("cmp_wvd0_v"); need_pos("cmp_wvw_v", cmp_wvw_v);
    if (!(cmp_c1_f - cmp_cb_f * (1.0 - 0.5 * (1.0 + $tanh((cmp_vdr_v - cmp_wvd0_v) / cmp_wvw_v))) > 0.0))
      $fatal(1, "sabit_channel: the comparator's input capacitance would fall below zero (C1 %g, Cb %g)",
             cmp_c1_f, cmp_cb_f);
    need("cmp_vos_v"); need_pos("cmp_kr_hz", cmp_kr_hz); need_pos("cmp_kf_hz", cmp_kf_hz);
    need_pos("cmp_tau_s", cmp_tau_s); need_pos("cmp_vw_v", cmp_vw_v);
    need("cmp_dc_n");
    if (cmp_dc_n < 3 || cmp_dc_n > NT) $fatal(1, "sabit_channel: cmp_dc_n = %0d, want 3 to %0d", cmp_dc_n, NT);
    need("buf_vm_rise_v"); need("buf_vm_fall_v"); need_pos("buf_td_rise_s", buf_td_rise_s);
    need_pos("buf_td_fall_s", buf_td_fall_s);
    need_pos("noise_rms_v", noise_rms_v); need_pos("noise_fc_hz", noise_fc_hz); need_pos("vth_pre_v", vth_pre_v);
    need("thr_off_v"); need_pos("thr_lsb_v", thr_lsb_v);
    for (k = 1; k <= pre_np; k++) begin
      need($sformatf("pre_p%0d_re_hz", k)); need($sformatf("pre_p%0d_im_hz", k));
      if (!(pre_p_re[k] < 0.0)) $fatal(1, "sabit_channel: pole %0d is not stable (re %g Hz)", k, pre_p_re[k]);
      if (pre_p_im[k] < 0.0) $fatal(1, "sabit_channel: pole %0d: give a complex pair once, im > 0", k);
    end
    for (k = 1; k <= pre_nz; k++) begin
      need($sformatf("pre_z%0d_re_hz", k)); need($sformatf("pre_z%0d_im_hz", k));
      if (pre_z_im[k] < 0.0) $fatal(1, "sabit_channel: zero %0d: give a complex pair once, im > 0", k);
    end
    for (k = 1; k <= cmp_dc_n; k++) begin
      need($sformatf("cmp_dc%0d_x_v", k)); need($sformatf("cmp_dc%0d_out_v", k));
      if (k > 1 && !(cmp_dc_x[k] > cmp_dc_x[k-1] && cmp_dc_out[k] > cmp_dc_out[k-1]))
        $fatal(1, "sabit_channel: the comparator's DC table must rise in x and out (point %0d)", k);
    end

    // SiPM
    i0 = sipm_q_c / (sipm_tau2_s - sipm_tau1_s * sipm_tau2_s / (sipm_tau1_s + sipm_tau2_s));
    a2 = 1.0 / sipm_tau2_s;
    af = 1.0 / sipm_tau1_s + 1.0 / sipm_tau2_s;

    // poles and zeros with their conjugates (rad/s)
    all_np = 0;
    for (k = 1; k <= pre_np; k++) begin
      all_np++; ap_re[all_np] = 2.0 * 3.141592653589793 * pre_p_re[k];
      ap_im[all_np] = 2.0 * 3.141592653589793 * pre_p_im[k]; ap_rep[all_np] = 1;
      if (pre_p_im[k] > 0.0) begin
        all_np++; ap_re[all_np] = ap_re[all_np-1]; ap_im[all_np] = -ap_im[all_np-1]; ap_rep[all_np] = 0;
      end
    end
    all_nz = 0;
    for (k = 1; k <= pre_nz; k++) begin
      all_nz++; az_re[all_nz] = 2.0 * 3.141592653589793 * pre_z_re[k];
      az_im[all_nz] = 2.0 * 3.141592653589793 * pre_z_im[k];
      if (pre_z_im[k] > 0.0) begin
        all_nz++; az_re[all_nz] = az_re[all_nz-1]; az_im[all_nz] = -az_im[all_nz-1];
      end
    end

    // residues of pout_lin(s) = -Zt(s) I(s), I(s) = I0 (af - a2) / ((s + a2)(s + af)), one photoelectron
    nm = 0;
    for (k = 1; k <= all_np; k++) begin
      if (!ap_rep[k]) continue;
      nm++;
      q_re[nm] = ap_re[k]; q_im[nm] = ap_im[k];
      wt[nm] = (ap_im[k] != 0.0) ? 2.0 : 1.0;
      // -Z0 I0 (af - a2) H'(p) (-p) / ((p + a2)(p + af)), H' = Zt/Z0 without this pole's factor
      zt_ratio(q_re[nm], q_im[nm], k, hr, hi);
      cmul(hr, hi, q_re[nm], q_im[nm], hr, hi);
      hr = hr * pre_zt_ohm * i0 * (af - a2); hi = hi * pre_zt_ohm * i0 * (af - a2);
      cdiv(hr, hi, q_re[nm] + a2, q_im[nm], hr, hi);
      cdiv(hr, hi, q_re[nm] + af, q_im[nm], tr, ti);
      r_re[nm] = tr; r_im[nm] = ti;
    end
    // the SiPM's modes: -Z0 I0 Zt(-a2)/Z0 and +Z0 I0 Zt(-af)/Z0
    nm++; q_re[nm] = -a2; q_im[nm] = 0.0; wt[nm] = 1.0;
    zt_ratio(-a2, 0.0, 0, hr, hi); r_re[nm] = -pre_zt_ohm * i0 * hr; r_im[nm] = 0.0;
    nm++; q_re[nm] = -af; q_im[nm] = 0.0; wt[nm] = 1.0;
    zt_ratio(-af, 0.0, 0, hr, hi); r_re[nm] = pre_zt_ohm * i0 * hr; r_im[nm] = 0.0;
    // real modes first (the fine step treats them apart); a mode whose residue is below 1e-6 of the
    // largest is dropped (a pole far above the band that the fit leaves with no weight)
    x = 0.0;
    for (k = 1; k <= nm; k++) if (wt[k] * $sqrt(r_re[k] * r_re[k] + r_im[k] * r_im[k]) > x)
      x = wt[k] * $sqrt(r_re[k] * r_re[k] + r_im[k] * r_im[k]);
    j = 0;
    for (w = 1.0; w <= 2.0; w = w + 1.0)
      for (k = 1; k <= nm; k++)
        if (wt[k] == w && wt[k] * $sqrt(r_re[k] * r_re[k] + r_im[k] * r_im[k]) > 1e-6 * x) begin
          j++;
          s_q_re[j] = q_re[k]; s_q_im[j] = q_im[k]; s_r_re[j] = r_re[k]; s_r_im[j] = r_im[k]; s_wt[j] = wt[k];
        end
    nm = j;
    nm_real = 0;
    for (k = 1; k <= nm; k++) begin
      q_re[k] = s_q_re[k]; q_im[k] = s_q_im[k]; r_re[k] = s_r_re[k]; r_im[k] = s_r_im[k]; wt[k] = s_wt[k];
      if (wt[k] == 1.0) begin
        nm_real = k;
        if (r_im[k] > 1e-9 * x || r_im[k] < -1e-9 * x)
          $fatal(1, "sabit_channel: a real mode with a complex residue (%g, %g)", r_re[k], r_im[k]);
        r_im[k] = 0.0;
      end
    end
    for (k = 1; k <= nm; k++) begin
      cexp(q_re[k] * dt_fine, q_im[k] * dt_fine, tr, ti);
      e_re[k] = tr; e_im[k] = ti;
      cexp(q_re[k] * dt_coarse, q_im[k] * dt_coarse, tr, ti);
      ec_re[k] = tr; ec_im[k] = ti;
    end

    w_r = 0.5 * (1.0 + $tanh((cmp_vdr_v - cmp_wvd0_v) / cmp_wvw_v));
    r_2vs = 1.0 / (2.0 * mb_vs_v); r_wvw = 1.0 / cmp_wvw_v; r_vw = 1.0 / cmp_vw_v;
    r_rsh = 1.0 / acc_rsh_ohm; r_r2 = 1.0 / cmp_r2_ohm; r_c2 = 1.0 / cmp_c2_f;
    r_ccp = 1.0 / (acc_cc_f + acc_cpb_f); r_tau = 1.0 / cmp_tau_s;
    // the noise poles stepped by dt_fine: n1' = a n1 + b w, n2' = a n2 + (1 - a) n1'; stationary
    // var(n2) = var(n1) (1 + a^2) / (1 + a)^2, cov(n1, n2) = var(n1) / (1 + a); var(n2) = sigma^2
    nz_a = $exp(-dt_fine * 2.0 * 3.141592653589793 * noise_fc_hz);
    nz_v1 = noise_rms_v * noise_rms_v * (1.0 + nz_a) * (1.0 + nz_a) / (1.0 + nz_a * nz_a);
    nz_b = $sqrt(nz_v1 * (1.0 - nz_a * nz_a));

    // Mb: Is from its rest current; gm at rest; the coupling's time constant
    s1 = softplus(-mb_v0_v / (2.0 * mb_vs_v));
    mb_is = mb_ib_a / (s1 * s1);
    gmb = (imb(1e-6) - imb(-1e-6)) / 2e-6;
    k_cc = acc_cc_f / (acc_cc_f + acc_cpb_f);
    tau_hp = (acc_cc_f + acc_cpb_f) / gmb;

    // F^-1 on a uniform grid of cout
    inv_c0 = cmp_dc_out[1];
    inv_dc = (cmp_dc_out[cmp_dc_n] - cmp_dc_out[1]) / (NI - 1);
    r_dc = 1.0 / inv_dc;
    j = 1;
    for (k = 0; k < NI; k++) begin
      c = inv_c0 + k * inv_dc;
      while (j < cmp_dc_n - 1 && cmp_dc_out[j+1] < c) j++;
      w = (c - cmp_dc_out[j]) / (cmp_dc_out[j+1] - cmp_dc_out[j]);
      inv_x[k] = cmp_dc_x[j] + w * (cmp_dc_x[j+1] - cmp_dc_x[j]);
    end
    if (!(buf_vm_rise_v > cmp_dc_out[1] && buf_vm_rise_v < cmp_dc_out[cmp_dc_n] &&
          buf_vm_fall_v > cmp_dc_out[1] && buf_vm_fall_v < cmp_dc_out[cmp_dc_n]))
      $fatal(1, "sabit_channel: the buffer's thresholds lie outside the comparator's output range");
  endtask

  // ===================================================================== the equations

  // the DAC's threshold at a code, relative to cin's rest
  function automatic real thr_vth(input integer code);
    if (code < 0 || code > 63) $fatal(1, "sabit_channel: DAC code %0d, want 0 to 63", code);
    thr_vth = thr_off_v - code * thr_lsb_v;
  endfunction

  function automatic real softplus(input real y);
    if (y > 30.0) softplus = y;
    else if (y < -30.0) softplus = $exp(y);
    else softplus = $ln(1.0 + $exp(y));
  endfunction

  // Mb's current at pb = v (deviation from rest)
  function automatic real imb(input real v);
    real s;
    s = softplus((v - mb_v0_v) / (2.0 * mb_vs_v));
    imb = mb_is * s * s;
  endfunction

  // the preamplifier's output: linear modes, then the output clip
  function automatic real clip_of(input real x);
    real p;
    p = -x;                                   // drop of pout
    if (p > 0.0) p = p / $pow(1.0 + $pow(p / pre_clip_v, pre_clip_m), 1.0 / pre_clip_m);
    clip_of = -p;
  endfunction

  function automatic real pout_now();
    real x;
    integer k;
    x = 0.0;
    for (k = 1; k <= nm; k++) x = x + wt[k] * m_re[k];
    pout_now = clip_of(x);
  endfunction

  // comparator: DC output against x = vd - vos, and its inverse
  function automatic real f_dc(input real x);
    integer lo, hi, mid;
    if (x <= cmp_dc_x[1]) f_dc = cmp_dc_out[1];
    else if (x >= cmp_dc_x[cmp_dc_n]) f_dc = cmp_dc_out[cmp_dc_n];
    else begin
      lo = 1; hi = cmp_dc_n;
      while (hi - lo > 1) begin
        mid = (lo + hi) / 2;
        if (cmp_dc_x[mid] <= x) lo = mid; else hi = mid;
      end
      f_dc = cmp_dc_out[lo] + (x - cmp_dc_x[lo]) / (cmp_dc_x[hi] - cmp_dc_x[lo]) * (cmp_dc_out[hi] - cmp_dc_out[lo]);
    end
  endfunction

  function automatic real f_inv(input real c);
    real g;
    integer k;
    g = (c - inv_c0) / inv_dc;
    if (g <= 0.0) f_inv = inv_x[0];
    else if (g >= NI - 1) f_inv = inv_x[NI-1];
    else begin
      k = $rtoi(g);
      f_inv = inv_x[k] + (g - k) * (inv_x[k+1] - inv_x[k]);
    end
  endfunction

  // derivatives of the coupling, shaping and comparator at pout p and noise n (the equations above,
  // written out: this runs twice a fine step)
  task derivs(input real p, n, uu, cc, vv, xx, oo);
    real b, y, sp, s, i2, irsh, x, g;
    integer k;
    b = uu + k_cc * p;
    y = (b - mb_v0_v) * r_2vs;
    if (y > 30.0) sp = y; else if (y < -30.0) sp = $exp(y); else sp = $ln(1.0 + $exp(y));
    s = cmp_c1_f + cmp_cb_f * (w_r - 0.5 * (1.0 + $tanh((vth - cc - cmp_wvd0_v) * r_wvw)));
    i2 = (cc - vv) * r_r2;
    irsh = (b - cc) * r_rsh;
    d_u = (mb_ib_a - mb_is * sp * sp - irsh) * r_ccp;
    d_cin = (irsh - i2) / s;
    d_vc2 = i2 * r_c2;
    d_xa = ((vth - cc - n - cmp_vos_v) - xx) * r_tau;
    g = (oo - inv_c0) * r_dc;
    if (g <= 0.0) x = xx - inv_x[0];
    else if (g >= NI - 1) x = xx - inv_x[NI-1];
    else begin
      k = $rtoi(g);
      x = xx - (inv_x[k] + (g - k) * (inv_x[k+1] - inv_x[k]));
    end
    y = $tanh(x * r_vw);
    d_cout = ((x > 0.0) ? cmp_kr_hz : cmp_kf_hz) * cmp_vw_v * y;
    // -d(d_cout)/d(cout), for the output's exponential step
    if (g <= 0.0 || g >= NI - 1) j_cout = 0.0;
    else j_cout = ((x > 0.0) ? cmp_kr_hz : cmp_kf_hz) * (1.0 - y * y) * (inv_x[k+1] - inv_x[k]) * r_dc;
  endtask

  // ===================================================================== state

  task automatic reset_state(input real vth_dev, input integer with_noise, input integer seed_in);
    integer k;
    vth = vth_dev;
    noise_on = with_noise;
    seed = seed_in;
    t = 0.0;
    for (k = 1; k <= nm; k++) begin m_re[k] = 0.0; m_im[k] = 0.0; end
    u = 0.0; cin = 0.0; vc2 = 0.0; p_last = 0.0;
    xa = vth - cmp_vos_v;
    cout = f_dc(xa);
    n1 = 0.0; n2 = 0.0;
    out = (cout >= buf_vm_rise_v) ? 1 : 0;
    out_rest = out;
    cin_min = 0.0;
    steps_fine = 0; steps_coarse = 0; jumps = 0;
    rise_t.delete(); fall_t.delete();
  endtask

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // the noise poles' stationary state (as stepped by dt_fine)
  task automatic noise_draw();
    real c;
    if (noise_on) begin
      n1 = $sqrt(nz_v1) * gauss();
      c = 1.0 / (1.0 + nz_a);
      n2 = c * n1 + $sqrt(noise_rms_v * noise_rms_v - c * c * nz_v1) * gauss();
    end else begin
      n1 = 0.0; n2 = 0.0;
    end
  endtask

  // one fine step: modes exactly, the rest by Heun (the noise by its exact pole, then held)
  task step_fine(input real h);
    integer k;
    real p0, p1, a, b, nn0, nn1, tr, ti, x;
    real ku, kc, kv, kx, ko, u1, c1, v1, x1, o1, crossing, hc;
    p0 = p_last;
    x = 0.0;
    if (h == dt_fine) begin
      for (k = 1; k <= nm_real; k++) begin
        m_re[k] = m_re[k] * e_re[k];
        x = x + m_re[k];
      end
      for (k = nm_real + 1; k <= nm; k++) begin
        tr = m_re[k] * e_re[k] - m_im[k] * e_im[k];
        m_im[k] = m_re[k] * e_im[k] + m_im[k] * e_re[k];
        m_re[k] = tr;
        x = x + 2.0 * tr;
      end
    end else begin
      for (k = 1; k <= nm; k++) begin
        cexp(q_re[k] * h, q_im[k] * h, a, b);
        tr = m_re[k] * a - m_im[k] * b;
        ti = m_re[k] * b + m_im[k] * a;
        m_re[k] = tr; m_im[k] = ti;
        x = x + wt[k] * tr;
      end
    end
    p1 = (x < 0.0) ? clip_of(x) : x;
    p_last = p1;
    nn0 = n2;
    if (noise_on) begin
      // a shorter step (up to an event) keeps the step's statistics: a small error over one step
      n1 = nz_a * n1 + nz_b * gauss();
      n2 = nz_a * n2 + (1.0 - nz_a) * n1;
    end
    nn1 = n2;
    derivs(p0, nn0, u, cin, vc2, xa, cout);
    ku = d_u; kc = d_cin; kv = d_vc2; kx = d_xa; ko = d_cout;
    // cout's step, exponential where its own stiffness J is high (the flat ends of F)
    a = h * j_cout;
    hc = (a > 1.0) ? (1.0 - $exp(-a)) / j_cout : h;
    u1 = u + h * ku; c1 = cin + h * kc; v1 = vc2 + h * kv; x1 = xa + h * kx; o1 = cout + hc * ko;
    derivs(p1, nn1, u1, c1, v1, x1, o1);
    u1 = u + 0.5 * h * (ku + d_u);
    c1 = cin + 0.5 * h * (kc + d_cin);
    v1 = vc2 + 0.5 * h * (kv + d_vc2);
    x1 = xa + 0.5 * h * (kx + d_xa);
    o1 = cout + 0.5 * hc * (ko + d_cout);
    // the output stays within its DC range
    if (o1 > cmp_dc_out[cmp_dc_n]) o1 = cmp_dc_out[cmp_dc_n];
    if (o1 < cmp_dc_out[1]) o1 = cmp_dc_out[1];
    // buffer: the crossing time by linear interpolation within the step
    if (!out && o1 >= buf_vm_rise_v) begin
      crossing = t + h * (buf_vm_rise_v - cout) / (o1 - cout);
      rise_t.push_back(crossing + buf_td_rise_s);
      out = 1;
    end else if (out && o1 <= buf_vm_fall_v) begin
      crossing = t + h * (cout - buf_vm_fall_v) / (cout - o1);
      fall_t.push_back(crossing + buf_td_fall_s);
      out = 0;
    end
    u = u1; cin = c1; vc2 = v1; xa = x1; cout = o1;
    if (cin < cin_min) cin_min = cin;
    t = t + h;
    steps_fine++;
  endtask

  // one coarse step: the modes exactly, u by Heun, the fast states at their quasi-static values
  task automatic step_coarse(input real h);
    integer k;
    real p0, p1, tr, ti, k1, bt;
    p0 = p_last;
    for (k = 1; k <= nm; k++) begin
      if (h == dt_coarse) cmul(m_re[k], m_im[k], ec_re[k], ec_im[k], tr, ti);
      else begin
        cexp(q_re[k] * h, q_im[k] * h, p1, bt);
        cmul(m_re[k], m_im[k], p1, bt, tr, ti);
      end
      m_re[k] = tr; m_im[k] = ti;
    end
    p1 = pout_now();
    p_last = p1;
    // quasi-static: no current in Rsh or the pair, cin = pb
    k1 = (mb_ib_a - imb(u + k_cc * p0)) / (acc_cc_f + acc_cpb_f);
    u = u + 0.5 * h * (k1 + (mb_ib_a - imb(u + h * k1 + k_cc * p1)) / (acc_cc_f + acc_cpb_f));
    cin = u + k_cc * p1;
    vc2 = cin;
    xa = vth - cin - cmp_vos_v;
    cout = f_dc(xa);
    if (cin < cin_min) cin_min = cin;
    t = t + h;
    steps_coarse++;
  endtask

  // every deviation below tol_v: the channel rests
  function automatic int at_rest();
    integer k;
    at_rest = (u < tol_v && u > -tol_v && cin < tol_v && cin > -tol_v);
    for (k = 1; k <= nm && at_rest; k++)
      if (wt[k] * (m_re[k] * m_re[k] + m_im[k] * m_im[k]) > tol_v * tol_v) at_rest = 0;
  endfunction

  // jump the idle time to t_to: modes exactly, the coupling's residue with tau_hp
  task automatic jump(input real t_to);
    integer k;
    real g, a, b, tr, ti;
    g = t_to - t;
    for (k = 1; k <= nm; k++) begin
      cexp(q_re[k] * g, q_im[k] * g, a, b);
      cmul(m_re[k], m_im[k], a, b, tr, ti);
      m_re[k] = tr; m_im[k] = ti;
    end
    a = $exp(-g / tau_hp);
    u = u * a;
    p_last = pout_now();
    cin = u + k_cc * p_last;
    vc2 = cin;
    xa = vth - cin - cmp_vos_v;
    cout = f_dc(xa);
    t = t_to;
    jumps++;
  endtask

  // photoelectrons at the present time
  task automatic event_now(input integer npe);
    integer k;
    for (k = 1; k <= nm; k++) m_re[k] = m_re[k] + npe * r_re[k];
    for (k = 1; k <= nm; k++) m_im[k] = m_im[k] + npe * r_im[k];
    p_last = pout_now();
  endtask

  // ===================================================================== a run

  // the events in ev_t, ev_n; the output's edges go to rise_t, fall_t
  task automatic run(input real t_after);
    integer i, ne, fine, was_fine;
    real t_last, t_end, h, p;
    ne = ev_t.size();
    i = 0;
    fine = 0;
    t_last = -1.0;
    t_end = (ne > 0 ? ev_t[ne-1] : 0.0) + t_after;
    while (1) begin
      // events due now
      while (i < ne && ev_t[i] <= t + 1e-18) begin
        event_now(ev_n[i]);
        t_last = ev_t[i];
        if (!fine) noise_draw();
        fine = 1;
        i++;
      end
      was_fine = fine;
      fine = (t - t_last < t_fine) || out != out_rest || cin < -tol_fine;
      if (!fine) begin
        h = cout - f_dc(vth - cin - cmp_vos_v);
        fine = (h > tol_cout || h < -tol_cout);
      end
      if (fine && !was_fine) noise_draw();
      if (!fine && at_rest()) begin
        if (i >= ne) break;
        jump(ev_t[i]);
        continue;
      end
      h = fine ? dt_fine : dt_coarse;
      if (i < ne && t + h > ev_t[i]) h = ev_t[i] - t;
      if (h < 1e-18) h = 1e-18;
      if (fine) step_fine(h); else step_coarse(h);
      if (trace_fd != 0) begin
        p = pout_now();
        $fdisplay(trace_fd, "%.5f %.6e %.6e %.6f %0d %.6e", t * 1e9, p, cin, cout, out, u + k_cc * p);
      end
      if (t > t_end) $fatal(1, "sabit_channel: not at rest %g s after the last event (output stuck?)", t_after);
    end
  endtask

  // expected noise triggers in idle time T (s): Rice's rate for two real poles at fc, threshold vth - vos
  function automatic real idle_crossings(input real idle_s);
    real z;
    z = (vth - cmp_vos_v) / noise_rms_v;
    idle_crossings = idle_s * noise_fc_hz * $exp(-0.5 * z * z);
  endfunction

endmodule

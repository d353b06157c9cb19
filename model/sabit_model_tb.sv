// sabit_model_tb: driver of the channel model
//
// The threshold is set as the benches set it: a noiseless pre-run of one photoelectron with the
// threshold far above the input (vth_pre_v, the comparator saturated) gives the peak at cin, and
// vth = rest - peak / 2; or, with +thr_code=N, the DAC's threshold at code N (thr_off - N lsb).
// Any missing, garbled or unknown input stops the run through $fatal.

module sabit_model_tb;

  sabit_channel ch();

  // longest time after the last event for the channel to come back to rest
  localparam real T_AFTER = 20e-6;

  string params_path, events_path, out_path, trace_path, line, name, extra;
  integer fd, n, seed, noise, lineno, ok, npe, i, fo, code;
  real v, t_ns, peak, vth, t_prev, idle;

  // a line without its comment and surrounding blanks
  function automatic string strip(input string s);
    int a, b, k;
    b = s.len() - 1;
    for (k = 0; k < s.len(); k++)
      if (s[k] == "#") begin b = k - 1; break; end
    a = 0;
    while (a <= b && (s[a] == " " || s[a] == "\t" || s[a] == "\n" || s[a] == "\r")) a++;
    while (b >= a && (s[b] == " " || s[b] == "\t" || s[b] == "\n" || s[b] == "\r")) b--;
    if (b >= a) strip = s.substr(a, b);
    else strip = "";
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "sabit_model_tb: no +params=FILE");
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "sabit_model_tb: no +events=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "sabit_model_tb: no +out=FILE");
    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    if (noise != 0 && noise != 1) $fatal(1, "sabit_model_tb: +noise=%0d, want 0 or 1", noise);
    if (!$value$plusargs("seed=%d", seed)) begin
      if (noise) $fatal(1, "sabit_model_tb: the noise is on and no +seed=N is given");
      seed = 1;
    end

    // a convergence check may set the fine step
    if ($value$plusargs("fine_ps=%f", v)) begin
      if (!(v > 0.0 && v <= 200.0)) $fatal(1, "sabit_model_tb: +fine_ps=%g, want 0 to 200", v);
      ch.dt_fine = v * 1e-12;
    end

    // parameters
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "sabit_model_tb: cannot open the parameter file %s", params_path);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      line = strip(line);
      if (line.len() == 0) continue;
      n = $sscanf(line, "%s %f %s", name, v, extra);
      if (n != 2) $fatal(1, "sabit_model_tb: %s line %0d: garbled line '%s' (want 'name value')",
                         params_path, lineno, line);
      if (v != v) $fatal(1, "sabit_model_tb: %s line %0d: %s is not a number", params_path, lineno, name);
      ok = ch.set_param(name, v);
      if (ok == 0) $fatal(1, "sabit_model_tb: %s line %0d: unknown parameter %s", params_path, lineno, name);
      if (ok == 2) $fatal(1, "sabit_model_tb: %s line %0d: %s given twice", params_path, lineno, name);
      if (ok == 3) $fatal(1, "sabit_model_tb: %s line %0d: %s = %g is not a whole number", params_path, lineno, name, v);
    end
    $fclose(fd);
    ch.prepare();

    // threshold from the model's own pre-run
    ch.reset_state(ch.vth_pre_v - ch.cin_rest_v, 0, 1);
    ch.ev_t.push_back(0.0);
    ch.ev_n.push_back(1);
    ch.run(T_AFTER);
    peak = -ch.cin_min;
    if (!(peak > 1e-4)) $fatal(1, "sabit_model_tb: the 1-pe pre-run gave no peak at cin (%g V)", peak);
    vth = -peak / 2.0;
    // or the DAC's threshold at a code (+thr_code=N, 0 to 63)
    if ($value$plusargs("thr_code=%d", code)) vth = ch.thr_vth(code);
    else code = -1;
    ch.ev_t.delete();
    ch.ev_n.delete();

    // events
    fd = $fopen(events_path, "r");
    if (fd == 0) $fatal(1, "sabit_model_tb: cannot open the events file %s", events_path);
    lineno = 0;
    t_prev = -1.0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      line = strip(line);
      if (line.len() == 0) continue;
      n = $sscanf(line, "%f %d %s", t_ns, npe, extra);
      if (n != 2) $fatal(1, "sabit_model_tb: %s line %0d: garbled line '%s' (want 't_ns npe')",
                         events_path, lineno, line);
      if (!(t_ns >= 0.0)) $fatal(1, "sabit_model_tb: %s line %0d: time %g ns is not a time of the run",
                                 events_path, lineno, t_ns);
      if (npe < 1) $fatal(1, "sabit_model_tb: %s line %0d: npe %0d is not a positive integer",
                          events_path, lineno, npe);
      if (t_ns <= t_prev) $fatal(1, "sabit_model_tb: %s line %0d: the event at %g ns is not after the one at %g ns",
                                 events_path, lineno, t_ns, t_prev);
      t_prev = t_ns;
      ch.ev_t.push_back(t_ns * 1e-9);
      ch.ev_n.push_back(npe);
    end
    $fclose(fd);
    if (ch.ev_t.size() == 0) $fatal(1, "sabit_model_tb: %s holds no event", events_path);

    // the run
    ch.reset_state(vth, noise, seed);
    if ($value$plusargs("trace=%s", trace_path)) begin
      ch.trace_fd = $fopen(trace_path, "w");
      if (ch.trace_fd == 0) $fatal(1, "sabit_model_tb: cannot write %s", trace_path);
    end
    ch.run(T_AFTER);
    if (ch.trace_fd != 0) $fclose(ch.trace_fd);
    if (ch.rise_t.size() != ch.fall_t.size())
      $fatal(1, "sabit_model_tb: %0d rising and %0d falling edges", ch.rise_t.size(), ch.fall_t.size());

    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "sabit_model_tb: cannot write %s", out_path);
    $fdisplay(fo, "# rise_ns fall_ns");
    for (i = 0; i < ch.rise_t.size(); i++)
      $fdisplay(fo, "%.6f %.6f", ch.rise_t[i] * 1e9, ch.fall_t[i] * 1e9);
    $fclose(fo);

    idle = ch.t - ch.steps_fine * ch.dt_fine;
    $display("model: peak_mv = %.4f", peak * 1e3);
    $display("model: vth_mv = %.4f", vth * 1e3);
    $display("model: thr_code = %0d", code);
    $display("model: events = %0d", ch.ev_t.size());
    $display("model: pulses = %0d", ch.rise_t.size());
    $display("model: steps_fine = %0d", ch.steps_fine);
    $display("model: steps_coarse = %0d", ch.steps_coarse);
    $display("model: jumps = %0d", ch.jumps);
    $display("model: idle_noise_triggers = %.3g", noise ? ch.idle_crossings(idle > 0.0 ? idle : 0.0) : 0.0);
    $finish;
  end

endmodule

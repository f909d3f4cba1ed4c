`timescale 1s / 1fs

// Self-checking testbench of the channel model against its own equations
module ronzgf_tb;

  localparam int WINDOW = 8;
  localparam int CYCLE_LIMIT = 4000;
  localparam real PI = 3.14159265358979323846;

  real iin = 0.0;
  real iout, tp;
  logic test = 1'b0;
  logic qmax = 1'b0;
  logic tpsel1 = 1'b0;
  logic tpsel0 = 1'b0;

  ronzgf_model dut (
    .iin(iin), .test(test), .qmax(qmax), .tpsel1(tpsel1), .tpsel0(tpsel0),
    .iout(iout), .tp(tp)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit good, input string what);
    checks++;
    if (good) begin
      $display("pass  %s", what);
    end else begin
      failures++;
      $display("FAIL  %s", what);
    end
  endtask

  function automatic real difference(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  // Parameters, read here with a reader of our own so that a loader fault in
  // the model shows up as a mismatch rather than agreeing with itself.
  real f0_q1_hz, q_q1, f0_qmax_hz, q_qmax, gain, iq_floor;
  real det_gain, det_floor_a, attack_s, release_s, cf_qmax_hz;
  real law_ipd[0:255], law_ratio[0:255];
  int  law_points = 0;
  real det_isum[0:255], det_ipd[0:255];
  int  det_points = 0;
  real comp_amplitude[0:255], comp_factor[0:255];
  int  comp_points = 0;

  task automatic read_params(input string path);
    string line, name;
    real first, second;
    int file, count;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("Error: testbench cannot open %s", path);
      $fatal(0);
    end
    while ($fgets(line, file) > 0) begin
      count = $sscanf(line, "%s %f %f", name, first, second);
      if (count < 2) continue;
      if (name == "f0_q1_hz") f0_q1_hz = first;
      else if (name == "q_q1") q_q1 = first;
      else if (name == "f0_qmax_hz") f0_qmax_hz = first;
      else if (name == "q_qmax") q_qmax = first;
      else if (name == "gain") gain = first;
      else if (name == "iq_floor") iq_floor = first;
      else if (name == "det_gain") det_gain = first;
      else if (name == "det_floor_a") det_floor_a = first;
      else if (name == "attack_s") attack_s = first;
      else if (name == "release_s") release_s = first;
      else if (name == "cf_qmax_hz") cf_qmax_hz = first;
      else if (name == "law") begin
        law_ipd[law_points] = first;
        law_ratio[law_points] = second;
        law_points++;
      end
      else if (name == "compression") begin
        comp_amplitude[comp_points] = first;
        comp_factor[comp_points] = second;
        comp_points++;
      end
      else if (name == "det_law") begin
        det_isum[det_points] = first;
        det_ipd[det_points] = second;
        det_points++;
      end
    end
    $fclose(file);
  endtask

  // reference equations
  function automatic real ratio_of(real ipd);
    real position;
    if (ipd <= law_ipd[0]) return law_ratio[0];
    for (int i = 1; i < law_points; i++)
      if (ipd <= law_ipd[i]) begin
        position = $ln(ipd / law_ipd[i-1]) / $ln(law_ipd[i] / law_ipd[i-1]);
        return law_ratio[i-1] + position * (law_ratio[i] - law_ratio[i-1]);
      end
    return law_ratio[law_points-1];
  endfunction

  // Ipd/Isum interpolated in log Isum is the same as log-log on Ipd
  function automatic real detector_dc(real isum);
    real position;
    if (isum <= det_isum[0]) return isum * det_ipd[0] / det_isum[0];
    for (int i = 1; i < det_points; i++)
      if (isum <= det_isum[i]) begin
        position = $ln(isum / det_isum[i-1]) / $ln(det_isum[i] / det_isum[i-1]);
        return det_ipd[i-1] * $pow(det_ipd[i] / det_ipd[i-1], position);
      end
    return isum * det_ipd[det_points-1] / det_isum[det_points-1];
  endfunction

  function automatic real compression_of(real amplitude);
    real position;
    if (amplitude <= comp_amplitude[0]) return 1.0;
    for (int i = 1; i < comp_points; i++)
      if (amplitude <= comp_amplitude[i]) begin
        position = $ln(amplitude / comp_amplitude[i-1]) / $ln(comp_amplitude[i] / comp_amplitude[i-1]);
        return comp_factor[i-1] * $pow(comp_factor[i] / comp_factor[i-1], position);
      end
    return comp_factor[comp_points-1];
  endfunction

  // settled gain of a tone, the linear response times the compression at its peak
  function automatic real settled_db(real freq, real r, real level);
    return magnitude_db(freq, r) + 20.0 * $log10(compression_of($sqrt(2.0) * level * magnitude(freq, r)));
  endfunction

  function automatic real q_of(real r);
    real inverse;
    inverse = 1.0 / q_qmax + (1.0 / q_q1 - 1.0 / q_qmax) * (r - iq_floor) / (1.0 - iq_floor);
    return 1.0 / (inverse > 0.02 ? inverse : 0.02);
  endfunction

  function automatic real f0_of(real r);
    return f0_qmax_hz + (f0_q1_hz - f0_qmax_hz) * (r - iq_floor) / (1.0 - iq_floor);
  endfunction

  // |H| of the channel, gain times three low-pass sections and the 2P1Z
  function automatic real magnitude(real freq, real r);
    real x, q, low_pass, band;
    x = freq / f0_of(r);
    q = q_of(r);
    low_pass = 1.0 / $sqrt((1.0 - x*x)**2 + (x/q)**2);
    band = $sqrt(x*x + 0.01) * low_pass;
    return gain * low_pass**3 * band;
  endfunction

  function automatic real magnitude_db(real freq, real r);
    return 20.0 * $log10(magnitude(freq, r));
  endfunction

  function automatic real analytic_cf(real r);
    real low, high, a, b;
    low = 0.3 * f0_of(r);
    high = 1.5 * f0_of(r);
    repeat (80) begin
      a = low + (high - low) / 3.0;
      b = high - (high - low) / 3.0;
      if (magnitude(a, r) < magnitude(b, r)) low = a;
      else high = b;
    end
    return 0.5 * (low + high);
  endfunction

  // Settled Ipd for an output peak: the detector's mean drift over a cycle,
  // weighted by 1/attack_s or 1/release_s, is zero.
  function automatic real detector_ipd(real output_peak);
    real low, high, ipd, drift, target, phase;
    low = detector_dc(det_floor_a);
    high = detector_dc($sqrt((output_peak / 10.0)**2 + det_floor_a**2));
    repeat (40) begin
      ipd = 0.5 * (low + high);
      drift = 0.0;
      for (int i = 0; i < 64; i++) begin
        phase = 0.5 * PI * (i + 0.5) / 64;
        target = detector_dc($sqrt((output_peak / 10.0 * $sin(phase))**2 + det_floor_a**2));
        drift += (target - ipd) / (target > ipd ? attack_s : release_s);
      end
      if (drift > 0.0) low = ipd;
      else high = ipd;
    end
    return 0.5 * (low + high);
  endfunction

  // closed-loop fixed point at the tone, found on log Ipd
  function automatic real loop_ipd(real freq, real level);
    real low, high, peak, ipd;
    low = $ln(detector_dc(det_floor_a));
    high = $ln(1e-3);
    repeat (40) begin
      ipd = $exp(0.5 * (low + high));
      peak = $sqrt(2.0) * level * magnitude(freq, ratio_of(ipd));
      peak = peak * compression_of(peak);
      if (detector_ipd(peak) > ipd) low = $ln(ipd);
      else high = $ln(ipd);
    end
    return $exp(0.5 * (low + high));
  endfunction

  // One tone until settled, by the run driver's rule. Gains come from DFTs
  // over the last 8 cycles, and the routing figures cover every sample of them.
  real cycle_in_c[0:2*WINDOW-1], cycle_in_s[0:2*WINDOW-1];
  real cycle_out_c[0:2*WINDOW-1], cycle_out_s[0:2*WINDOW-1];
  real cycle_tp_c[0:2*WINDOW-1], cycle_tp_s[0:2*WINDOW-1];
  real cycle_ipd[0:2*WINDOW-1], cycle_iout_peak[0:2*WINDOW-1];
  real cycle_tp_peak[0:2*WINDOW-1], cycle_tp_ipd[0:2*WINDOW-1];

  function automatic real window_db(int last, bit from_tp);
    real xc = 0.0, xs = 0.0, yc = 0.0, ys = 0.0;
    for (int i = last - WINDOW + 1; i <= last; i++) begin
      xc += cycle_in_c[i % (2*WINDOW)];
      xs += cycle_in_s[i % (2*WINDOW)];
      yc += from_tp ? cycle_tp_c[i % (2*WINDOW)] : cycle_out_c[i % (2*WINDOW)];
      ys += from_tp ? cycle_tp_s[i % (2*WINDOW)] : cycle_out_s[i % (2*WINDOW)];
    end
    return 20.0 * $log10($sqrt(yc*yc + ys*ys) / $sqrt(xc*xc + xs*xs));
  endfunction

  function automatic real window_ipd(int last);
    real total = 0.0;
    for (int i = last - WINDOW + 1; i <= last; i++) total += cycle_ipd[i % (2*WINDOW)];
    return total / WINDOW;
  endfunction

  function automatic real window_peak(int last, int which);
    real peak = 0.0, value;
    for (int i = last - WINDOW + 1; i <= last; i++) begin
      case (which)
        0: value = cycle_iout_peak[i % (2*WINDOW)];
        1: value = cycle_tp_peak[i % (2*WINDOW)];
        default: value = cycle_tp_ipd[i % (2*WINDOW)];
      endcase
      if (value > peak) peak = value;
    end
    return peak;
  endfunction

  real table_sin[], table_cos[];
  real in_c, in_s, out_c, out_s, tp_c, tp_s, ipd_total, iout_peak, tp_peak, tp_ipd;

  task automatic clear_sums();
    in_c = 0.0;
    in_s = 0.0;
    out_c = 0.0;
    out_s = 0.0;
    tp_c = 0.0;
    tp_s = 0.0;
    ipd_total = 0.0;
    iout_peak = 0.0;
    tp_peak = 0.0;
    tp_ipd = 0.0;
  endtask

  real start_ipd, result_iout_db, result_tp_db, result_ipd, result_q, result_f0;
  real result_iout_peak, result_tp_peak, result_tp_ipd;

  task automatic run_tone(input real freq, input real level, input bit test_mode,
                          input bit max_q, input bit [1:0] select);
    string error;
    real step, phase_cos, phase_sin;
    real gain_new, gain_old, ipd_new, ipd_old;
    int per_cycle, cycle, ring;
    longint sample;

    test = test_mode;
    qmax = max_q;
    {tpsel1, tpsel0} = select;
    per_cycle = $rtoi($ceil(1.0 / (freq * dut.max_step_s) - 1e-9));
    step = 1.0 / (freq * per_cycle);
    table_sin = new[per_cycle];
    table_cos = new[per_cycle];
    for (int i = 0; i < per_cycle; i++) begin
      table_sin[i] = $sin(2.0 * PI * i / per_cycle);
      table_cos[i] = $cos(2.0 * PI * i / per_cycle);
    end
    iin = 0.0;
    dut.start(step, error);
    if (error != "") begin
      $display("Error: %s", error);
      $fatal(0);
    end
    start_ipd = dut.ipd;

    sample = 0;
    cycle = 0;
    iin = $sqrt(2.0) * level * table_sin[1];
    clear_sums();
    forever begin
      @(dut.stepped);
      sample++;
      phase_cos = table_cos[sample % per_cycle];
      phase_sin = table_sin[sample % per_cycle];
      in_c += iin * phase_cos;
      in_s += iin * phase_sin;
      out_c += iout * phase_cos;
      out_s += iout * phase_sin;
      tp_c += tp * phase_cos;
      tp_s += tp * phase_sin;
      ipd_total += dut.ipd;
      if (difference(iout, 0.0) > iout_peak) iout_peak = difference(iout, 0.0);
      if (difference(tp, 0.0) > tp_peak) tp_peak = difference(tp, 0.0);
      if (difference(tp, dut.ipd) > tp_ipd) tp_ipd = difference(tp, dut.ipd);
      iin = $sqrt(2.0) * level * table_sin[(sample + 1) % per_cycle];
      if (sample % per_cycle != 0) continue;

      ring = cycle % (2*WINDOW);
      cycle_in_c[ring] = in_c;
      cycle_in_s[ring] = in_s;
      cycle_out_c[ring] = out_c;
      cycle_out_s[ring] = out_s;
      cycle_tp_c[ring] = tp_c;
      cycle_tp_s[ring] = tp_s;
      cycle_ipd[ring] = ipd_total / per_cycle;
      cycle_iout_peak[ring] = iout_peak;
      cycle_tp_peak[ring] = tp_peak;
      cycle_tp_ipd[ring] = tp_ipd;
      clear_sums();

      if (cycle >= 2*WINDOW - 1) begin
        gain_new = window_db(cycle, select == 2'b10);
        gain_old = window_db(cycle - WINDOW, select == 2'b10);
        ipd_new = window_ipd(cycle);
        ipd_old = window_ipd(cycle - WINDOW);
        if (difference(gain_new, gain_old) < 0.01 && difference(ipd_new, ipd_old) < 1e-3 * ipd_old) break;
      end
      cycle++;
      if (cycle >= CYCLE_LIMIT) begin
        $display("Error: tone at %g Hz and %g A did not settle within %0d cycles", freq, level, CYCLE_LIMIT);
        $fatal(0);
      end
    end
    dut.stop();

    result_iout_db = window_db(cycle, 0);
    result_tp_db = window_db(cycle, 1);
    result_ipd = window_ipd(cycle);
    result_iout_peak = window_peak(cycle, 0);
    result_tp_peak = window_peak(cycle, 1);
    result_tp_ipd = window_peak(cycle, 2);
    result_q = dut.q;
    result_f0 = dut.f0_hz;
  endtask

  real cf, peak_db, tone_db[0:6], tone_hz[0:6], worst, expected, fixed_ipd, gain_100pa, gain_100na, reference_db;
  real x0, x1, x2, slope, curve, vertex;
  int best;
  string path, error;

  initial begin
    if (!$value$plusargs("params=%s", path)) begin
      $display("Error: +params=FILE missing");
      $fatal(0);
    end
    read_params(path);
    dut.load(path, error);
    if (error != "") begin
      $display("Error: %s", error);
      $fatal(0);
    end

    // loader against our own reading
    check(dut.f0_q1_hz == f0_q1_hz && dut.q_q1 == q_q1 && dut.f0_qmax_hz == f0_qmax_hz
          && dut.q_qmax == q_qmax && dut.gain == gain && dut.iq_floor == iq_floor
          && dut.det_gain == det_gain && dut.det_floor_a == det_floor_a && dut.attack_s == attack_s
          && dut.release_s == release_s && dut.cf_qmax_hz == cf_qmax_hz
          && dut.law_points == law_points && dut.law_ratio[law_points-1] == law_ratio[law_points-1]
          && dut.det_points == det_points && dut.det_isum[det_points-1] == det_isum[det_points-1]
          && dut.comp_points == comp_points && dut.comp_amplitude[0] == comp_amplitude[0],
          $sformatf("parameters loaded as written, %0d law, %0d det_law and %0d compression points",
                    law_points, det_points, comp_points));

    // detector law inside, between and beyond its points
    begin
      real probes[5];
      real worst_law;
      worst_law = 0.0;
      probes = '{0.5 * det_isum[0], det_isum[0], $sqrt(det_isum[1] * det_isum[2]),
                 det_isum[det_points-1], 3.0 * det_isum[det_points-1]};
      foreach (probes[i])
        if (difference(dut.det_law_at(probes[i]), detector_dc(probes[i])) > worst_law * detector_dc(probes[i]))
          worst_law = difference(dut.det_law_at(probes[i]), detector_dc(probes[i])) / detector_dc(probes[i]);
      check(worst_law < 1e-9, $sformatf("detector law within %.2e of the reference at five points", worst_law));
    end

    // test mode at Q=1: tones 3% apart around the analytic centre frequency
    cf = analytic_cf(1.0);
    worst = 0.0;
    best = 0;
    for (int k = 0; k < 7; k++) begin
      tone_hz[k] = cf * (1.0 + 0.03 * (k - 3));
      run_tone(tone_hz[k], 1e-12, 1, 0, 2'b00);
      tone_db[k] = result_iout_db;
      if (difference(tone_db[k], magnitude_db(tone_hz[k], 1.0)) > worst)
        worst = difference(tone_db[k], magnitude_db(tone_hz[k], 1.0));
      if (tone_db[k] > tone_db[best]) best = k;
    end
    check(difference(start_ipd, detector_dc(det_floor_a)) < 1e-9 * start_ipd,
          $sformatf("Ipd starts at %.4e A, the detector law at det_floor_a", start_ipd));
    check(difference(result_q, q_q1) < 1e-9 * q_q1 && difference(result_f0, f0_q1_hz) < 1e-9 * f0_q1_hz,
          $sformatf("TEST=1 QMAX=0 gives q %.4f and f0 %.1f Hz", result_q, result_f0));
    check(worst < 0.05, $sformatf("Q=1 tones within %.4f dB of |H|, limit 0.05 dB", worst));
    check(best > 0 && best < 6, $sformatf("Q=1 peak among the tones, at tone %0d of 0 to 6", best));
    if (best > 0 && best < 6) begin
      // parabola in log frequency through the highest tone and its neighbours
      x0 = $ln(tone_hz[best-1]);
      x1 = $ln(tone_hz[best]);
      x2 = $ln(tone_hz[best+1]);
      slope = (tone_db[best] - tone_db[best-1]) / (x1 - x0);
      curve = ((tone_db[best+1] - tone_db[best]) / (x2 - x1) - slope) / (x2 - x0);
      vertex = 0.5 * (x0 + x1) - slope / (2.0 * curve);
      peak_db = tone_db[best-1] + slope * (vertex - x0) + curve * (vertex - x0) * (vertex - x1);
      check(difference($exp(vertex), cf) < 3e-3 * cf,
            $sformatf("Q=1 centre frequency %.1f Hz against %.1f Hz analytic, limit 0.3%%", $exp(vertex), cf));
      check(difference(peak_db, magnitude_db(cf, 1.0)) < 0.05,
            $sformatf("Q=1 peak gain %.4f dB against %.4f dB analytic, limit 0.05 dB", peak_db, magnitude_db(cf, 1.0)));
    end

    // test mode at Q=1 with tones between and beyond the compression points
    cf = analytic_cf(1.0);
    begin
      real amplitudes[3];
      amplitudes = '{$sqrt(comp_amplitude[1] * comp_amplitude[2]), $sqrt(comp_amplitude[3] * comp_amplitude[4]),
                     2.0 * comp_amplitude[comp_points-1]};
      foreach (amplitudes[i]) begin
        run_tone(cf, amplitudes[i] / ($sqrt(2.0) * magnitude(cf, 1.0)), 1, 0, 2'b00);
        expected = settled_db(cf, 1.0, amplitudes[i] / ($sqrt(2.0) * magnitude(cf, 1.0)));
        check(difference(result_iout_db, expected) < 0.05,
              $sformatf("Q=1 tone of %.3g A linear peak: %.4f dB against %.4f dB, compression %.4f dB",
                        amplitudes[i], result_iout_db, expected, expected - magnitude_db(cf, 1.0)));
      end
    end

    // test mode at maximum Q, which sets the integration error
    cf = analytic_cf(iq_floor);
    worst = 0.0;
    foreach (tone_hz[k]) begin
      tone_hz[k] = cf * (1.0 + 0.03 * (k - 3));
      run_tone(tone_hz[k], 1e-12, 1, 1, 2'b00);
      if (difference(result_iout_db, magnitude_db(tone_hz[k], iq_floor)) > worst)
        worst = difference(result_iout_db, magnitude_db(tone_hz[k], iq_floor));
    end
    check(difference(result_q, q_qmax) < 1e-9 * q_qmax && difference(result_f0, f0_qmax_hz) < 1e-9 * f0_qmax_hz,
          $sformatf("TEST=1 QMAX=1 gives q %.4f and f0 %.1f Hz", result_q, result_f0));
    check(worst < 0.05, $sformatf("maximum-Q tones from %.0f to %.0f Hz within %.4f dB of |H|, limit 0.05 dB",
                                  tone_hz[0], tone_hz[6], worst));

    // closed loop at the maximum-Q centre frequency
    begin
      static real levels[3] = '{100e-12, 3e-9, 100e-9};
      foreach (levels[i]) begin
        fixed_ipd = loop_ipd(cf_qmax_hz, levels[i]);
        expected = settled_db(cf_qmax_hz, ratio_of(fixed_ipd), levels[i]);
        run_tone(cf_qmax_hz, levels[i], 0, 0, 2'b00);
        check(difference(result_iout_db, expected) < 0.05 && difference(result_ipd, fixed_ipd) < 0.01 * fixed_ipd,
              $sformatf("closed loop at %g A: %.4f dB and Ipd %.4e A against fixed point %.4f dB and %.4e A",
                        levels[i], result_iout_db, result_ipd, expected, fixed_ipd));
        if (i == 0) gain_100pa = result_iout_db;
        if (i == 2) gain_100na = result_iout_db;
      end
    end
    check(gain_100pa - gain_100na > 30.0,
          $sformatf("gain falls by %.2f dB from 100 pA to 100 nA, at least 30 dB", gain_100pa - gain_100na));

    // below the law's first point Ipd is clamped to maximum Q
    run_tone(cf_qmax_hz, 1e-12, 0, 0, 2'b00);
    check(result_ipd < law_ipd[0] && difference(result_q, q_qmax) < 1e-9 * q_qmax,
          $sformatf("closed loop at 1 pA: Ipd %.3e A under the law, q %.4f", result_ipd, result_q));

    // test mux, closed loop at 3 nA
    run_tone(cf_qmax_hz, 3e-9, 0, 0, 2'b00);
    reference_db = result_iout_db;
    check(result_tp_peak == 0.0, $sformatf("TPSEL=00: TP peak %g A", result_tp_peak));
    run_tone(cf_qmax_hz, 3e-9, 0, 0, 2'b01);
    check(result_tp_ipd == 0.0 && difference(result_iout_db, reference_db) < 1e-6,
          $sformatf("TPSEL=01: TP off Ipd by %g A, IOUT %.4f dB", result_tp_ipd, result_iout_db));
    run_tone(cf_qmax_hz, 3e-9, 0, 0, 2'b10);
    check(result_iout_peak == 0.0 && difference(result_tp_db, reference_db) < 1e-6,
          $sformatf("TPSEL=10: IOUT peak %g A, TP %.4f dB against %.4f dB", result_iout_peak, result_tp_db, reference_db));
    run_tone(cf_qmax_hz, 3e-9, 0, 0, 2'b11);
    check(result_tp_peak == 0.0 && difference(result_iout_db, reference_db) < 1e-6,
          $sformatf("TPSEL=11: TP peak %g A, IOUT %.4f dB", result_tp_peak, result_iout_db));

    if (failures > 0) begin
      $display("Error: %0d of %0d model checks failed", failures, checks);
      $fatal(0);
    end
    $display("model-check: %0d checks passed", checks);
    $finish(0);
  end

endmodule

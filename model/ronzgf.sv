`timescale 1s / 1fs

// Real-number model of the ronzgf channel. Four biquad sections share one w0
// and Q, three low-pass and one two-pole, one-zero, and the output is their
// linear response times the compression measured at Q=1 for its amplitude.
// A tenth of the output feeds a detector whose current Ipd follows the
// detector's measured DC law and sets Q through the closed-loop law.
// load() reads the parameters fitted to the transistors at one corner, and
// start() sets the model stepping on its own fixed time step.
module ronzgf_model (
  input  real  iin,
  input  logic test,
  input  logic qmax,
  input  logic tpsel1,
  input  logic tpsel0,
  output real  iout,
  output real  tp
);

  localparam int LAW_MAX = 256;
  localparam int STEPS_PER_CYCLE = 64;
  localparam real PI = 3.14159265358979323846;

  // parameters
  string corner;
  real f0_q1_hz, q_q1, f0_qmax_hz, q_qmax, gain, iq_floor;
  real det_gain, det_floor_a, attack_s, release_s, cf_qmax_hz;
  real law_ipd[0:LAW_MAX-1], law_log_ipd[0:LAW_MAX-1], law_ratio[0:LAW_MAX-1];
  int  law_points;
  real det_isum[0:LAW_MAX-1], det_log_isum[0:LAW_MAX-1], det_log_ipd[0:LAW_MAX-1];
  int  det_points;
  real comp_amplitude[0:LAW_MAX-1], comp_log_amplitude[0:LAW_MAX-1], comp_log_factor[0:LAW_MAX-1];
  int  comp_points;
  real max_step_s;

  // state
  real y[0:3], v[0:3];
  real u_last, ipd, ratio, q, f0_hz;
  real power_fast, power_slow, envelope;
  real step_s, attack_factor, release_factor, smooth_factor;
  bit  loaded, running;
  event stepped;

  // text parsing
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    int n = text.len();
    if (i < n && (text[i] == "+" || text[i] == "-")) i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  // words of one line, up to any comment
  string words[$];

  task automatic split(input string line);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic real f0_at(real r);
    return f0_qmax_hz + (f0_q1_hz - f0_qmax_hz) * (r - iq_floor) / (1.0 - iq_floor);
  endfunction

  function automatic real inverse_q_at(real r);
    real inverse;
    inverse = 1.0 / q_qmax + (1.0 / q_q1 - 1.0 / q_qmax) * (r - iq_floor) / (1.0 - iq_floor);
    return inverse > 0.02 ? inverse : 0.02;
  endfunction

  // law from Ipd to IQ/IQ(Q=1), linear in log Ipd and clamped at both ends
  function automatic real law_at(real current);
    real position;
    int low, high, middle;
    if (current <= law_ipd[0]) return law_ratio[0];
    if (current >= law_ipd[law_points-1]) return law_ratio[law_points-1];
    low = 0;
    high = law_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (law_ipd[middle] <= current) low = middle;
      else high = middle;
    end
    position = ($ln(current) - law_log_ipd[low]) / (law_log_ipd[high] - law_log_ipd[low]);
    return law_ratio[low] + (law_ratio[high] - law_ratio[low]) * position;
  endfunction

  // detector DC law from Isum to Ipd, linear in log-log, with Ipd/Isum held
  // at its end value beyond either end
  function automatic real det_law_at(real isum);
    real position;
    int low, high, middle;
    if (isum <= det_isum[0]) return isum * $exp(det_log_ipd[0] - det_log_isum[0]);
    if (isum >= det_isum[det_points-1])
      return isum * $exp(det_log_ipd[det_points-1] - det_log_isum[det_points-1]);
    low = 0;
    high = det_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (det_isum[middle] <= isum) low = middle;
      else high = middle;
    end
    position = ($ln(isum) - det_log_isum[low]) / (det_log_isum[high] - det_log_isum[low]);
    return $exp(det_log_ipd[low] + (det_log_ipd[high] - det_log_ipd[low]) * position);
  endfunction

  // compression against the linear output amplitude, 1 below the first point,
  // the last factor above the last, linear in log-log between
  function automatic real factor_at(real amplitude);
    real position;
    int low, high, middle;
    if (amplitude <= comp_amplitude[0]) return 1.0;
    if (amplitude >= comp_amplitude[comp_points-1]) return $exp(comp_log_factor[comp_points-1]);
    low = 0;
    high = comp_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (comp_amplitude[middle] <= amplitude) low = middle;
      else high = middle;
    end
    position = ($ln(amplitude) - comp_log_amplitude[low]) / (comp_log_amplitude[high] - comp_log_amplitude[low]);
    return $exp(comp_log_factor[low] + (comp_log_factor[high] - comp_log_factor[low]) * position);
  endfunction

  function automatic real ratio_now();
    if (test === 1'b1) return qmax === 1'b1 ? iq_floor : 1.0;
    return law_at(ipd);
  endfunction

  // parameter file
  task automatic load(input string path, output string error);
    string names[11] = '{"f0_q1_hz", "q_q1", "f0_qmax_hz", "q_qmax", "gain", "iq_floor",
                         "det_gain", "det_floor_a", "attack_s", "release_s", "cf_qmax_hz"};
    real values[11];
    bit found[11];
    bit have_corner;
    string line, where;
    int file, number, index;
    real first, second, top_hz, low_ratio, high_ratio;

    error = "";
    loaded = 0;
    running = 0;
    law_points = 0;
    det_points = 0;
    comp_points = 0;
    have_corner = 0;
    foreach (found[i]) found[i] = 0;

    file = $fopen(path, "r");
    if (file == 0) begin
      error = $sformatf("cannot open parameter file %s", path);
      return;
    end

    number = 0;
    while (error == "" && $fgets(line, file) > 0) begin
      number++;
      where = $sformatf("%s line %0d", path, number);
      split(line);
      if (words.size() == 0) continue;

      if (words[0] == "corner") begin
        if (words.size() != 2) error = $sformatf("%s: corner takes one name", where);
        else if (have_corner) error = $sformatf("%s: corner given twice", where);
        else begin corner = words[1]; have_corner = 1; end
        continue;
      end

      if (words[0] == "law") begin
        if (words.size() != 3 || !is_number(words[1]) || !is_number(words[2])) begin
          error = $sformatf("%s: law takes two numbers, IPD_A and RATIO", where);
          continue;
        end
        first = words[1].atoreal();
        second = words[2].atoreal();
        if (law_points == LAW_MAX)
          error = $sformatf("%s: more than %0d law points", where, LAW_MAX);
        else if (first <= 0.0 || second <= 0.0)
          error = $sformatf("%s: law values must be positive", where);
        else if (law_points > 0 && first <= law_ipd[law_points-1])
          error = $sformatf("%s: law Ipd not ascending", where);
        else begin
          law_ipd[law_points] = first;
          law_log_ipd[law_points] = $ln(first);
          law_ratio[law_points] = second;
          law_points++;
        end
        continue;
      end

      if (words[0] == "det_law") begin
        if (words.size() != 3 || !is_number(words[1]) || !is_number(words[2])) begin
          error = $sformatf("%s: det_law takes two numbers, ISUM_A and IPD_A", where);
          continue;
        end
        first = words[1].atoreal();
        second = words[2].atoreal();
        if (det_points == LAW_MAX)
          error = $sformatf("%s: more than %0d det_law points", where, LAW_MAX);
        else if (first <= 0.0 || second <= 0.0)
          error = $sformatf("%s: det_law values must be positive", where);
        else if (det_points > 0 && first <= det_isum[det_points-1])
          error = $sformatf("%s: det_law Isum not ascending", where);
        else begin
          det_isum[det_points] = first;
          det_log_isum[det_points] = $ln(first);
          det_log_ipd[det_points] = $ln(second);
          det_points++;
        end
        continue;
      end

      if (words[0] == "compression") begin
        if (words.size() != 3 || !is_number(words[1]) || !is_number(words[2])) begin
          error = $sformatf("%s: compression takes two numbers, AMPLITUDE_A and FACTOR", where);
          continue;
        end
        first = words[1].atoreal();
        second = words[2].atoreal();
        if (comp_points == LAW_MAX)
          error = $sformatf("%s: more than %0d compression points", where, LAW_MAX);
        else if (first <= 0.0 || second <= 0.0)
          error = $sformatf("%s: compression values must be positive", where);
        else if (comp_points > 0 && first <= comp_amplitude[comp_points-1])
          error = $sformatf("%s: compression amplitude not ascending", where);
        else begin
          comp_amplitude[comp_points] = first;
          comp_log_amplitude[comp_points] = $ln(first);
          comp_log_factor[comp_points] = $ln(second);
          comp_points++;
        end
        continue;
      end

      index = -1;
      foreach (names[i]) if (words[0] == names[i]) index = i;
      if (index < 0)
        error = $sformatf("%s: unknown name %s", where, words[0]);
      else if (words.size() != 2 || !is_number(words[1]))
        error = $sformatf("%s: %s takes one number", where, words[0]);
      else if (found[index])
        error = $sformatf("%s: %s given twice", where, words[0]);
      else begin
        values[index] = words[1].atoreal();
        found[index] = 1;
      end
    end
    $fclose(file);
    if (error != "") return;

    // completeness
    if (!have_corner) error = $sformatf("%s: corner missing", path);
    foreach (names[i]) if (error == "" && !found[i]) error = $sformatf("%s: %s missing", path, names[i]);
    if (error == "" && law_points < 8)
      error = $sformatf("%s: law has %0d points, at least 8 needed", path, law_points);
    if (error == "" && det_points < 8)
      error = $sformatf("%s: det_law has %0d points, at least 8 needed", path, det_points);
    if (error == "" && comp_points < 3)
      error = $sformatf("%s: compression has %0d points, at least 3 needed", path, comp_points);
    if (error != "") return;

    f0_q1_hz = values[0];
    q_q1 = values[1];
    f0_qmax_hz = values[2];
    q_qmax = values[3];
    gain = values[4];
    iq_floor = values[5];
    det_gain = values[6];
    det_floor_a = values[7];
    attack_s = values[8];
    release_s = values[9];
    cf_qmax_hz = values[10];

    // ranges
    if (f0_q1_hz <= 0.0 || f0_q1_hz > 1e6) error = "f0_q1_hz outside 0 to 1 MHz";
    else if (f0_qmax_hz <= 0.0 || f0_qmax_hz > 1e6) error = "f0_qmax_hz outside 0 to 1 MHz";
    else if (cf_qmax_hz <= 0.0 || cf_qmax_hz > 1e6) error = "cf_qmax_hz outside 0 to 1 MHz";
    else if (q_q1 <= 0.0 || q_q1 > 50.0) error = "q_q1 outside 0 to 50";
    else if (q_qmax <= 0.0 || q_qmax > 50.0) error = "q_qmax outside 0 to 50";
    else if (gain <= 0.0) error = "gain must be positive";
    else if (iq_floor <= 0.0 || iq_floor >= 1.0) error = "iq_floor must lie between 0 and 1";
    else if (det_gain <= 0.0) error = "det_gain must be positive";
    else if (det_floor_a <= 0.0 || det_floor_a > 1e-3) error = "det_floor_a outside 0 to 1 mA";
    else if (attack_s <= 0.0 || attack_s > 100.0) error = "attack_s outside 0 to 100 s";
    else if (release_s <= 0.0 || release_s > 100.0) error = "release_s outside 0 to 100 s";
    if (error != "") begin
      error = $sformatf("%s: %s", path, error);
      return;
    end

    // Step limit of 1/64 cycle at the highest f0. f0 is linear in r, so its
    // ends over the law and both test values bound it.
    low_ratio = iq_floor;
    high_ratio = 1.0;
    for (int i = 0; i < law_points; i++) begin
      if (law_ratio[i] < low_ratio) low_ratio = law_ratio[i];
      if (law_ratio[i] > high_ratio) high_ratio = law_ratio[i];
    end
    top_hz = cf_qmax_hz;
    if (f0_at(low_ratio) <= 0.0 || f0_at(high_ratio) <= 0.0) begin
      error = $sformatf("%s: f0 falls to zero within the law's range", path);
      return;
    end
    if (f0_at(low_ratio) > top_hz) top_hz = f0_at(low_ratio);
    if (f0_at(high_ratio) > top_hz) top_hz = f0_at(high_ratio);
    max_step_s = 1.0 / (STEPS_PER_CYCLE * top_hz);
    loaded = 1;
  endtask

  // Trapezoidal rule on each section's two states, with the integrator gain
  // w0 h/2 pre-warped to tan(w0 h/2) so that every section resonates exactly
  // at w0. At 1/64 cycle and Q=5 the four sections then stay within 0.035 dB
  // of |H(jw)| from 0.3 to 1.1 f0, where plain trapezoidal steps reach 0.2 dB.
  task automatic start(input real step, output string error);
    error = "";
    if (!loaded) error = "model started before its parameters were loaded";
    else if (step <= 0.0 || step > max_step_s * (1.0 + 1e-9))
      error = $sformatf("time step %g s outside 0 to %g s", step, max_step_s);
    if (error != "") return;

    step_s = step;
    attack_factor = 1.0 - $exp(-step_s / attack_s);
    release_factor = 1.0 - $exp(-step_s / release_s);
    smooth_factor = 1.0 - $exp(-step_s * cf_qmax_hz);
    foreach (y[k]) begin
      y[k] = 0.0;
      v[k] = 0.0;
    end
    u_last = iin;
    power_fast = 0.0;
    power_slow = 0.0;
    envelope = 0.0;
    ipd = det_law_at(det_floor_a);
    ratio = ratio_now();
    q = 1.0 / inverse_q_at(ratio);
    f0_hz = f0_at(ratio);
    iout = 0.0;
    tp = 0.0;
    running = 1;
  endtask

  task automatic stop();
    running = 0;
  endtask

  task automatic advance();
    real a, inverse_q, determinant, u_next, u_old, right_y, right_v, linear, channel, det, target;

    // damping and tuning from IQ
    ratio = ratio_now();
    inverse_q = inverse_q_at(ratio);
    q = 1.0 / inverse_q;
    f0_hz = f0_at(ratio);
    a = $tan(PI * f0_hz * step_s);
    determinant = 1.0 + a * inverse_q + a * a;

    // sections, each fed by the updated output of the one before
    u_old = u_last;
    u_next = iin;
    u_last = iin;
    for (int k = 0; k < 4; k++) begin
      right_y = y[k] + a * v[k];
      right_v = v[k] - a * y[k] - a * inverse_q * v[k] + a * (u_old + u_next);
      u_old = y[k];
      y[k] = ((1.0 + a * inverse_q) * right_y + a * right_v) / determinant;
      v[k] = (right_v - a * right_y) / determinant;
      u_next = y[k];
    end
    linear = gain * (v[3] + y[3] / 10.0);

    // Envelope as the peak of a sine with the same mean square, averaged by
    // two first-order stages of one cycle each at the maximum-Q centre. The
    // ripple at twice the tone is then about 0.3%, which moves the gain by
    // under 0.02 dB.
    power_fast = power_fast + (linear * linear - power_fast) * smooth_factor;
    power_slow = power_slow + (power_fast - power_slow) * smooth_factor;
    envelope = $sqrt(2.0 * power_slow);
    channel = factor_at(envelope) * linear;

    // detector
    det = channel / 10.0;
    target = det_law_at($sqrt(det * det + det_floor_a * det_floor_a));
    ipd = ipd + (target - ipd) * (target > ipd ? attack_factor : release_factor);

    // test mux
    case ({tpsel1, tpsel0})
      2'b01: begin iout = channel; tp = ipd; end
      2'b10: begin iout = 0.0; tp = channel; end
      default: begin iout = channel; tp = 0.0; end
    endcase
  endtask

  always begin
    wait (running);
    #(step_s);
    if (running) begin
      advance();
      -> stepped;
    end
  end

endmodule

`timescale 1s / 1fs

// Runs one tone through the channel model until it settles and prints its figures
module ronzgf_run;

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

  task automatic fail(input string message);
    $display("Error: %s", message);
    $fatal(0);
  endtask

  // plusargs
  task automatic number_arg(input string name, output real value, output bit present);
    string text;
    value = 0.0;
    present = $value$plusargs({name, "=%s"}, text);
    if (!present) return;
    if (!dut.is_number(text)) fail($sformatf("+%s=%s is not a number", name, text));
    value = text.atoreal();
  endtask

  task automatic choice_arg(input string name, input int highest, output int value);
    string text;
    value = 0;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if (text.len() != 1 || text[0] < "0" || text[0] > "0" + highest)
      fail($sformatf("+%s=%s is not one of 0 to %0d", name, text, highest));
    value = text[0] - "0";
  endtask

  // tone, with the step from its first sample at or after step_at
  real level, step_level, table_sin[], table_cos[];
  bit have_step_at;
  int first_new_sample, per_cycle;

  function automatic real tone(longint sample);
    real rms;
    rms = (have_step_at && sample >= first_new_sample) ? step_level : level;
    return $sqrt(2.0) * rms * table_sin[sample % per_cycle];
  endfunction

  // one sum a cycle, kept for the last two windows
  real input_cos[0:2*WINDOW-1], input_sin[0:2*WINDOW-1];
  real output_cos[0:2*WINDOW-1], output_sin[0:2*WINDOW-1];
  real ipd_sum[0:2*WINDOW-1], q_sum[0:2*WINDOW-1], f0_sum[0:2*WINDOW-1];

  function automatic real window_gain(int first, int cycles);
    real xc = 0.0, xs = 0.0, yc = 0.0, ys = 0.0;
    for (int i = first; i < first + cycles; i++) begin
      xc += input_cos[i % (2*WINDOW)];
      xs += input_sin[i % (2*WINDOW)];
      yc += output_cos[i % (2*WINDOW)];
      ys += output_sin[i % (2*WINDOW)];
    end
    return 20.0 * $log10($sqrt(yc*yc + ys*ys) / $sqrt(xc*xc + xs*xs));
  endfunction

  function automatic real difference(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic real window_mean(int first, int which);
    real total = 0.0;
    for (int i = first; i < first + WINDOW; i++)
      case (which)
        0: total += ipd_sum[i % (2*WINDOW)];
        1: total += q_sum[i % (2*WINDOW)];
        default: total += f0_sum[i % (2*WINDOW)];
      endcase
    return total / WINDOW;
  endfunction

  initial begin
    string params, trace_path, error;
    real freq, step_at, step, phase, sample_out;
    real sum_in_cos, sum_in_sin, sum_out_cos, sum_out_sin;
    real cycle_ipd, cycle_q, cycle_f0, gain_new, gain_old, ipd_new, ipd_old;
    bit have_freq, have_level, have_step_level;
    int choice, trace, first_clean_cycle, cycle, counted, ring;
    longint sample;

    if (!$value$plusargs("params=%s", params) || params == "") fail("+params=FILE missing");
    number_arg("freq", freq, have_freq);
    number_arg("level", level, have_level);
    number_arg("step_level", step_level, have_step_level);
    number_arg("step_at", step_at, have_step_at);
    choice_arg("test", 1, choice);
    test = choice[0];
    choice_arg("qmax", 1, choice);
    qmax = choice[0];
    choice_arg("tpsel", 3, choice);
    {tpsel1, tpsel0} = choice[1:0];

    if (!have_freq) fail("+freq=HZ missing");
    if (!have_level) fail("+level=A_RMS missing");
    if (freq < 10.0 || freq > 1e5) fail($sformatf("+freq=%g outside 10 Hz to 100 kHz", freq));
    if (level <= 0.0 || level > 1e-3) fail($sformatf("+level=%g outside 0 to 1 mA", level));
    if (have_step_level != have_step_at) fail("+step_level and +step_at go together");
    if (have_step_level && (step_level <= 0.0 || step_level > 1e-3))
      fail($sformatf("+step_level=%g outside 0 to 1 mA", step_level));
    if (have_step_at && (step_at <= 0.0 || step_at > CYCLE_LIMIT / freq))
      fail($sformatf("+step_at=%g outside 0 to %0d cycles", step_at, CYCLE_LIMIT));

    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      if (trace_path == "") fail("+trace=FILE has no file name");
      trace = $fopen(trace_path, "w");
      if (trace == 0) fail($sformatf("cannot write trace file %s", trace_path));
    end

    dut.load(params, error);
    if (error != "") fail(error);

    // A whole number of steps a tone cycle keeps the DFT windows exact. Tones
    // above the model's own limit also get 64 steps, to hold the warping there.
    per_cycle = $rtoi($ceil(1.0 / (freq * dut.max_step_s) - 1e-9));
    if (per_cycle < 64) per_cycle = 64;
    step = 1.0 / (freq * per_cycle);
    table_sin = new[per_cycle];
    table_cos = new[per_cycle];
    for (int i = 0; i < per_cycle; i++) begin
      phase = 2.0 * PI * i / per_cycle;
      table_sin[i] = $sin(phase);
      table_cos[i] = $cos(phase);
    end

    first_new_sample = 0;
    first_clean_cycle = 1;
    if (have_step_at) begin
      first_new_sample = $rtoi($ceil(step_at / step - 1e-6));
      if (first_new_sample < 1) first_new_sample = 1;
      first_clean_cycle = (first_new_sample - 1 + per_cycle - 1) / per_cycle + 1;
    end

    // run, one tone sample a model step
    iin = 0.0;
    dut.start(step, error);
    if (error != "") fail(error);
    sample = 0;
    cycle = 0;
    iin = tone(1);
    sum_in_cos = 0.0;
    sum_in_sin = 0.0;
    sum_out_cos = 0.0;
    sum_out_sin = 0.0;
    cycle_ipd = 0.0;
    cycle_q = 0.0;
    cycle_f0 = 0.0;
    forever begin
      @(dut.stepped);
      sample++;
      sample_out = (tpsel1 && !tpsel0) ? tp : iout;
      sum_in_cos += iin * table_cos[sample % per_cycle];
      sum_in_sin += iin * table_sin[sample % per_cycle];
      sum_out_cos += sample_out * table_cos[sample % per_cycle];
      sum_out_sin += sample_out * table_sin[sample % per_cycle];
      cycle_ipd += dut.ipd;
      cycle_q += dut.q;
      cycle_f0 += dut.f0_hz;
      iin = tone(sample + 1);
      if (sample % per_cycle != 0) continue;

      // end of a cycle
      ring = cycle % (2*WINDOW);
      input_cos[ring] = sum_in_cos;
      input_sin[ring] = sum_in_sin;
      output_cos[ring] = sum_out_cos;
      output_sin[ring] = sum_out_sin;
      ipd_sum[ring] = cycle_ipd / per_cycle;
      q_sum[ring] = cycle_q / per_cycle;
      f0_sum[ring] = cycle_f0 / per_cycle;
      sum_in_cos = 0.0;
      sum_in_sin = 0.0;
      sum_out_cos = 0.0;
      sum_out_sin = 0.0;
      cycle_ipd = 0.0;
      cycle_q = 0.0;
      cycle_f0 = 0.0;
      cycle++;
      if (trace != 0)
        $fdisplay(trace, "%.9e %.6f %.6e", $realtime, window_gain(cycle - 1, 1), ipd_sum[ring]);

      counted = cycle - first_clean_cycle + 1;
      if (counted < 2*WINDOW) continue;
      gain_new = window_gain(cycle - WINDOW, WINDOW);
      gain_old = window_gain(cycle - 2*WINDOW, WINDOW);
      ipd_new = window_mean(cycle - WINDOW, 0);
      ipd_old = window_mean(cycle - 2*WINDOW, 0);
      if (difference(gain_new, gain_old) < 0.01 && difference(ipd_new, ipd_old) < 1e-3 * ipd_old) begin
        if (trace != 0) $fclose(trace);
        $display("gain_db = %.4f", gain_new);
        $display("ipd = %.6e", ipd_new);
        $display("q = %.5f", window_mean(cycle - WINDOW, 1));
        $display("f0_hz = %.3f", window_mean(cycle - WINDOW, 2));
        $finish(0);
      end
      if (counted >= CYCLE_LIMIT)
        fail($sformatf("not settled within %0d cycles (gain %.4f dB against %.4f dB, Ipd %.4e A against %.4e A)",
                       CYCLE_LIMIT, gain_new, gain_old, ipd_new, ipd_old));
    end
  end

endmodule

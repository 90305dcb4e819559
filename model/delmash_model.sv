// delmash loop model

`timescale 1s / 1fs

module delmash_model #(
    parameter string PARAMS_FILE = ""
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        lock,
    output logic        error,
    output logic        fb,
    output logic        clk_div,
    input  logic        preset,
    input  logic [3:0]  preset_band,
    input  logic [5:0]  preset_icp,
    input  logic [3:0]  preset_modulus,
    input  logic        preset_pfd_en,
    input  logic        preset_force_en,
    input  logic [4:0]  preset_force_sel,
    input  logic        preset_div_restart
);

    localparam int  MAX_BREAKS = 80;
    localparam int  MAX_SEGMENTS = 2 * MAX_BREAKS + 8;
    localparam real V_RING_PIVOT = 0.85;
    localparam real TIME_TOLERANCE = 1.0e-18;
    localparam real RAIL_TOLERANCE = 1.0e-9;

    // Knobs for testbenches
    real ring_scale [0:15] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0,
                               1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    real ring_fmax = 1.0e12;
    real ring_slope_scale = 1.0;
    real clk_div_skew = 0.0;
    real pump_scale = 1.0;

    // Observables
    real    vctrl;
    real    vc1;
    real    phase;
    int     cycle_modulus;
    real    fb_time;
    int     fb_modulus;
    event   fb_edge;
    int     assertion_failures;
    bit     running;

    // Logic outputs
    logic [3:0] logic_band;
    logic [5:0] logic_icp;
    logic [3:0] logic_modulus;
    logic       logic_pfd_en;
    logic       logic_force_en;
    logic [4:0] logic_force_sel;
    logic       logic_div_restart;

    delmash_params params ();

    delmash_logic logic_core (
        .clk_ref     (clk_ref),
        .clk_div     (clk_div),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .band        (logic_band),
        .icp         (logic_icp),
        .modulus     (logic_modulus),
        .pfd_en      (logic_pfd_en),
        .force_en    (logic_force_en),
        .force_sel   (logic_force_sel),
        .div_restart (logic_div_restart),
        .lock        (lock),
        .error       (error)
    );

    // Select the analog controls
    wire [3:0] band_in      = preset ? preset_band : logic_band;
    wire [5:0] icp_in       = preset ? preset_icp : logic_icp;
    wire [3:0] modulus_in   = preset ? preset_modulus : logic_modulus;
    wire       pfd_en_in    = preset ? preset_pfd_en : logic_pfd_en;
    wire       force_en_in  = preset ? preset_force_en : logic_force_en;
    wire [4:0] force_sel_in = preset ? preset_force_sel : logic_force_sel;
    wire       restart_in   = preset ? preset_div_restart : logic_div_restart;

    // Engine state
    real t_state;
    real t_last_event;
    int  band_used;
    int  icp_used;
    bit  up;
    bit  dn;
    bit  reset_pending;
    real t_reset;
    real t_pulse_start;
    bit  pulse_up;
    real pulse_charge;
    real held_charge;
    bit  break_pending;
    real t_break;
    int  clamp;
    int  loaded_modulus;
    bit  load_done;
    bit  first_cycle;
    real t_fb_pending;
    int  fb_pending_modulus;
    bit  fb_is_pending;

    // Interval solution, s = t - t_state
    real current;
    real g_vctrl;
    real g_vc1;
    real v_force;
    real v_c, v_l, v_1, v_2;
    real u_c, u_l, u_1, u_2;
    real lambda_1, lambda_2;

    // Ring as pieces linear in vctrl
    int  break_count;
    real break_v [0:MAX_BREAKS-1];
    real piece_slope [0:MAX_BREAKS];
    real piece_offset [0:MAX_BREAKS];
    real piece_lowest [0:MAX_BREAKS];
    bit  is_rail [0:MAX_BREAKS-1];

    // Segments of the present plan
    int  segment_count;
    real segment_s [0:MAX_SEGMENTS-1];
    real segment_phase [0:MAX_SEGMENTS-1];
    real segment_v [0:MAX_SEGMENTS-1];
    real segment_f [0:MAX_SEGMENTS-1];
    int  segment_piece [0:MAX_SEGMENTS-1];
    int  exit_way;

    // Next internal event
    typedef enum int {EVENT_NONE, EVENT_PHASE, EVENT_RAIL, EVENT_UNCLAMP} event_kind_t;
    event_kind_t planned_kind;
    real t_planned;
    real planned_target;
    int  planned_rail;
    int  wake_generation;
    int  wake;
    real t_wake;
    int  repeats;

    // Numerics

    function automatic bit finite(input real x);
        return x == x && x < 1.0e300 && x > -1.0e300;
    endfunction

    // e^x - 1 - x without cancellation
    function automatic real exp_excess(input real x);
        if (x < 1.0e-2 && x > -1.0e-2)
            return x * x * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0 + x * (1.0 / 120.0 + x / 720.0))));
        return $exp(x) - 1.0 - x;
    endfunction

    function automatic real v_at(input real s);
        real v;
        v = v_c + v_l * s;
        if (v_1 != 0.0) v += v_1 * $exp(lambda_1 * s);
        if (v_2 != 0.0) v += v_2 * $exp(lambda_2 * s);
        return v;
    endfunction

    function automatic real u_at(input real s);
        real u;
        u = u_c + u_l * s;
        if (u_1 != 0.0) u += u_1 * $exp(lambda_1 * s);
        if (u_2 != 0.0) u += u_2 * $exp(lambda_2 * s);
        return u;
    endfunction

    function automatic real v_slope_at(input real s);
        real d;
        d = v_l;
        if (v_1 != 0.0) d += v_1 * lambda_1 * $exp(lambda_1 * s);
        if (v_2 != 0.0) d += v_2 * lambda_2 * $exp(lambda_2 * s);
        return d;
    endfunction

    // Integral of v - v(a) from a to b
    function automatic real v_excess_integral(input real a, input real b);
        real sigma;
        real w;
        sigma = b - a;
        w = 0.5 * v_l * sigma * sigma;
        if (v_1 != 0.0) w += v_1 * $exp(lambda_1 * a) * exp_excess(lambda_1 * sigma) / lambda_1;
        if (v_2 != 0.0) w += v_2 * $exp(lambda_2 * a) * exp_excess(lambda_2 * sigma) / lambda_2;
        return w;
    endfunction

    // Ring

    // Table frequency of a band, linear between points, clamped at the ends
    function automatic real table_frequency(input int band, input real v);
        int i;
        if (v <= params.vpoint[0]) return params.ftable[band][0];
        if (v >= params.vpoint[params.nv-1]) return params.ftable[band][params.nv-1];
        i = 0;
        while (v > params.vpoint[i+1]) i++;
        return params.ftable[band][i] + (params.ftable[band][i+1] - params.ftable[band][i])
               * (v - params.vpoint[i]) / (params.vpoint[i+1] - params.vpoint[i]);
    endfunction

    // Ring frequency with the knobs, before the cap
    function automatic real uncapped_frequency(input int band, input real v);
        real pivot;
        pivot = table_frequency(band, V_RING_PIVOT);
        return ring_scale[band] * (pivot + ring_slope_scale * (table_frequency(band, v) - pivot));
    endfunction

    function automatic real ring_frequency(input int band, input real v);
        real f;
        f = uncapped_frequency(band, v);
        return f < ring_fmax ? f : ring_fmax;
    endfunction

    function automatic int piece_of(input real v, input real slope);
        int p;
        p = 0;
        while (p < break_count && (v > break_v[p] || (v == break_v[p] && slope > 0.0))) p++;
        return p;
    endfunction

    // Insert a break voltage in order
    task automatic add_break(input real v, input bit rail);
        int i;
        if (v < 0.0 || v > params.vdd) return;
        for (i = 0; i < break_count; i++)
            if (v == break_v[i]) begin
                is_rail[i] |= rail;
                return;
            end
        assert (break_count < MAX_BREAKS) else begin
            $error("too many ring breaks");
            assertion_failures++;
            return;
        end
        i = break_count;
        while (i > 0 && break_v[i-1] > v) begin
            break_v[i] = break_v[i-1];
            is_rail[i] = is_rail[i-1];
            i--;
        end
        break_v[i] = v;
        is_rail[i] = rail;
        break_count++;
    endtask

    // Split vctrl into pieces where the ring is linear
    task automatic build_ring();
        real f_low, f_high, v_low, v_high;

        break_count = 0;
        add_break(0.0, 1'b1);
        add_break(params.vdd, 1'b1);
        for (int i = 0; i < params.nv; i++) add_break(params.vpoint[i], 1'b0);

        // Add the cap crossings
        for (int i = 0; i + 1 < params.nv; i++) begin
            v_low = params.vpoint[i];
            v_high = params.vpoint[i+1];
            f_low = uncapped_frequency(band_used, v_low);
            f_high = uncapped_frequency(band_used, v_high);
            if ((f_low - ring_fmax) * (f_high - ring_fmax) < 0.0)
                add_break(v_low + (ring_fmax - f_low) * (v_high - v_low) / (f_high - f_low), 1'b0);
        end

        // Fit each piece from its ends
        for (int p = 0; p <= break_count; p++) begin
            v_low = p == 0 ? break_v[0] - 1.0 : break_v[p-1];
            v_high = p == break_count ? break_v[break_count-1] + 1.0 : break_v[p];
            f_low = ring_frequency(band_used, v_low);
            f_high = ring_frequency(band_used, v_high);
            piece_slope[p] = (f_high - f_low) / (v_high - v_low);
            piece_offset[p] = f_low - piece_slope[p] * v_low;
            piece_lowest[p] = f_low < f_high ? f_low : f_high;
            assert (f_low > 0.0 && f_high > 0.0 && finite(f_low) && finite(f_high)) else begin
                $error("ring frequency %g to %g Hz in band %0d is not positive and finite", f_low, f_high, band_used);
                assertion_failures++;
            end
        end
    endtask

    function automatic real ring_frequency_at(input real t);
        real v;
        v = v_at(t - t_state);
        return piece_offset[piece_of(v, 0.0)] + piece_slope[piece_of(v, 0.0)] * v;
    endfunction

    function automatic real vctrl_at(input real t);
        return v_at(t - t_state);
    endfunction

    function automatic real vc1_at(input real t);
        return u_at(t - t_state);
    endfunction

    // Pump and filter

    function automatic int clean_code(input logic [7:0] value, input int fallback, input string name);
        if ($isunknown(value)) begin
            if ($realtime > 0.0) begin
                assert (0) else begin
                    $error("%s is unknown", name);
                    assertion_failures++;
                end
            end
            return fallback;
        end
        return int'(value);
    endfunction

    // Pulse charge table at width index k, zero below the first width
    function automatic real pulse_width_at(input int k);
        return k >= 0 ? params.wpulse[k] : 0.0;
    endfunction

    function automatic real pulse_charge_at(input bit is_up, input int k);
        if (k < 0) return 0.0;
        return is_up ? params.qup[icp_used][k] : params.qdn[icp_used][k];
    endfunction

    // Slope of the pulse charge at the time since one flop set alone; sets the next break
    function automatic real pulse_current(input bit is_up);
        real tau;
        int k;
        tau = t_state - t_pulse_start;
        k = 0;
        while (k < params.npulse - 1 && params.wpulse[k] <= tau + TIME_TOLERANCE) k++;
        if (params.wpulse[k] > tau + TIME_TOLERANCE) begin
            break_pending = 1'b1;
            t_break = t_pulse_start + params.wpulse[k];
        end
        return (1.0 - params.qhold) * (pulse_charge_at(is_up, k) - pulse_charge_at(is_up, k - 1))
               / (params.wpulse[k] - pulse_width_at(k - 1));
    endfunction

    // Charge of a long run of pulses of width w, piecewise linear, into vctrl for up
    function automatic real pulse_table_charge(input bit is_up, input real w);
        real q_low;
        int k;
        k = 0;
        while (k < params.npulse - 1 && params.wpulse[k] < w) k++;
        q_low = pulse_charge_at(is_up, k - 1);
        return (is_up ? 1.0 : -1.0) * (q_low + (pulse_charge_at(is_up, k) - q_low) * (w - pulse_width_at(k - 1))
                                       / (params.wpulse[k] - pulse_width_at(k - 1)));
    endfunction

    // Pump current and forcing conductances for the present switches
    task automatic set_sources();
        int taps;
        real tap_sum;

        current = params.ileak;
        break_pending = 1'b0;
        if (up || dn) begin
            if (!params.code_given[icp_used])
                $fatal(1, "pump code %0d is switched on but has no iup and idn in %s", icp_used, params.source);
            if (params.pulse_given[icp_used]) begin
                if (up != dn) current += (up ? 1.0 : -1.0) * pump_scale * pulse_current(up);
            end else begin
                if (up) current += pump_scale * params.iup[icp_used];
                if (dn) current -= pump_scale * params.idn[icp_used];
            end
        end

        taps = 0;
        tap_sum = 0.0;
        if (clean_code(force_en_in, 0, "force_en") == 1) begin
            for (int i = 0; i < 5; i++)
                if (clean_code(force_sel_in[i], 0, "force_sel") == 1) begin
                    taps++;
                    tap_sum += params.vtap[i];
                end
        end
        g_vctrl = taps / params.rforce;
        g_vc1 = taps / params.rforce_c1;
        v_force = taps > 0 ? tap_sum / taps : 0.0;
    endtask

    // Current into vctrl that holds it at a rail
    function automatic real clamp_current(input real rail, input real u);
        return current + (u - rail) / params.r1 + g_vctrl * (v_force - rail);
    endfunction

    // Exact solution of the filter for constant sources from (vctrl, vc1)
    task automatic solve_filter();
        real a11, a12, a21, a22, b1, b2, det, half_trace, root, v_end, u_end;
        real wv, wu, awv, awu, ctotal, tau, charge, diff, diff_end, rail, lambda_u;

        v_l = 0.0;
        u_l = 0.0;
        v_1 = 0.0;
        u_1 = 0.0;
        v_2 = 0.0;
        u_2 = 0.0;
        lambda_1 = 0.0;
        lambda_2 = 0.0;

        if (clamp != 0) begin
            // Held at a rail, C1 charges through R1
            rail = clamp > 0 ? params.vdd : 0.0;
            lambda_u = -(1.0 / params.r1 + g_vc1) / params.c1;
            u_end = (rail / params.r1 + g_vc1 * v_force) / (1.0 / params.r1 + g_vc1);
            v_c = rail;
            u_c = u_end;
            u_1 = vc1 - u_end;
            lambda_1 = lambda_u;
        end else if (g_vctrl == 0.0 && g_vc1 == 0.0) begin
            // Total charge ramps, the difference across R1 settles
            ctotal = params.c1 + params.c2;
            tau = params.r1 * params.c1 * params.c2 / ctotal;
            charge = params.c1 * vc1 + params.c2 * vctrl;
            diff = vctrl - vc1;
            diff_end = current * tau / params.c2;
            v_c = (charge + params.c1 * diff_end) / ctotal;
            u_c = (charge - params.c2 * diff_end) / ctotal;
            v_l = current / ctotal;
            u_l = current / ctotal;
            v_2 = params.c1 * (diff - diff_end) / ctotal;
            u_2 = -params.c2 * (diff - diff_end) / ctotal;
            lambda_2 = -1.0 / tau;
        end else begin
            // Forced: two decaying modes around the steady state
            a11 = -(1.0 / params.r1 + g_vctrl) / params.c2;
            a12 = 1.0 / (params.r1 * params.c2);
            a21 = 1.0 / (params.r1 * params.c1);
            a22 = -(1.0 / params.r1 + g_vc1) / params.c1;
            b1 = (current + g_vctrl * v_force) / params.c2;
            b2 = g_vc1 * v_force / params.c1;
            det = a11 * a22 - a12 * a21;
            half_trace = 0.5 * (a11 + a22);
            root = half_trace * half_trace - det;
            root = root > 0.0 ? $sqrt(root) : 0.0;
            lambda_2 = half_trace - root;
            lambda_1 = det / lambda_2;
            v_end = -(a22 * b1 - a12 * b2) / det;
            u_end = -(a11 * b2 - a21 * b1) / det;
            wv = vctrl - v_end;
            wu = vc1 - u_end;
            awv = a11 * wv + a12 * wu;
            awu = a21 * wv + a22 * wu;
            v_c = v_end;
            u_c = u_end;
            v_1 = (awv - lambda_2 * wv) / (lambda_1 - lambda_2);
            u_1 = (awu - lambda_2 * wu) / (lambda_1 - lambda_2);
            v_2 = (lambda_1 * wv - awv) / (lambda_1 - lambda_2);
            u_2 = (lambda_1 * wu - awu) / (lambda_1 - lambda_2);
            assert (lambda_1 - lambda_2 > 1.0e-9 * (-lambda_2)) else begin
                $error("filter modes coincide (%g, %g)", lambda_1, lambda_2);
                assertion_failures++;
            end
        end

        assert (finite(v_c) && finite(v_l) && finite(v_1) && finite(v_2) && finite(u_c) && finite(u_l)
                && finite(u_1) && finite(u_2) && finite(lambda_1) && finite(lambda_2)) else begin
            $error("filter solution is not finite");
            assertion_failures++;
        end
    endtask

    // Time after which clamp no longer holds vctrl at its rail
    function automatic real release_time();
        real rail, u_hold;
        rail = clamp > 0 ? params.vdd : 0.0;
        u_hold = rail - params.r1 * (current + g_vctrl * (v_force - rail));
        if (u_1 == 0.0) return -1.0;
        if ((u_hold - u_c) / u_1 <= 0.0 || (u_hold - u_c) / u_1 >= 1.0) return -1.0;
        return $ln((u_hold - u_c) / u_1) / lambda_1;
    endfunction

    // Crossings of vctrl and of the ring phase

    // Time of the single extremum of vctrl after s, or -1
    function automatic real extremum_after(input real s);
        real ratio, time_e;
        time_e = -1.0;
        if (v_l != 0.0 && v_2 != 0.0) begin
            ratio = -v_l / (v_2 * lambda_2);
            if (ratio > 0.0) time_e = $ln(ratio) / lambda_2;
        end else if (v_1 != 0.0 && v_2 != 0.0) begin
            ratio = -(v_2 * lambda_2) / (v_1 * lambda_1);
            if (ratio > 0.0) time_e = $ln(ratio) / (lambda_1 - lambda_2);
        end
        return time_e > s ? time_e : -1.0;
    endfunction

    // Root of vctrl = level between a and b, where vctrl is monotone
    function automatic real level_time(input real level, input real a, input real b, input int way);
        real low, high, s, s_next, g, slope;
        low = a;
        high = b;
        s = 0.5 * (low + high);
        for (int n = 0; n < 200; n++) begin
            g = v_at(s) - level;
            if (way * g < 0.0) low = s;
            else high = s;
            slope = v_slope_at(s);
            s_next = slope != 0.0 ? s - g / slope : low;
            if (s_next - s <= TIME_TOLERANCE && s - s_next <= TIME_TOLERANCE) return s_next;
            if (high - low <= TIME_TOLERANCE) return high;
            if (!(s_next > low && s_next < high)) s_next = 0.5 * (low + high);
            s = s_next;
        end
        assert (0) else begin
            $error("vctrl crossing of %g V did not converge", level);
            assertion_failures++;
        end
        return high;
    endfunction

    // First time in (s, limit] at which vctrl leaves piece p, -1 if none; sets exit_way
    function automatic real piece_exit(input real s, input int p, input real limit);
        real s_e, a, b, v_a, v_b;
        exit_way = 0;
        if (clamp != 0 || limit <= s) return -1.0;
        s_e = extremum_after(s);
        if (s_e >= limit) s_e = -1.0;
        a = s;
        v_a = v_at(a);
        for (int stretch = 0; stretch < 2; stretch++) begin
            b = stretch == 0 && s_e >= 0.0 ? s_e : limit;
            v_b = v_at(b);
            if (v_b > v_a && p < break_count && v_b >= break_v[p]) begin
                exit_way = 1;
                return level_time(break_v[p], a, b, 1);
            end
            if (v_b < v_a && p > 0 && v_b <= break_v[p-1]) begin
                exit_way = -1;
                return level_time(break_v[p-1], a, b, -1);
            end
            if (b == limit) break;
            a = b;
            v_a = v_b;
        end
        return -1.0;
    endfunction

    // Ring phase at s inside segment k
    function automatic real phase_in_segment(input int k, input real s);
        return segment_phase[k] + segment_f[k] * (s - segment_s[k])
               + piece_slope[segment_piece[k]] * v_excess_integral(segment_s[k], s);
    endfunction

    function automatic real frequency_in_segment(input int k, input real s);
        return piece_offset[segment_piece[k]] + piece_slope[segment_piece[k]] * v_at(s);
    endfunction

    // Time in segment k, at most b, at which the phase reaches target
    function automatic real phase_time(input int k, input real target, input real b);
        real low, high, s, s_next, g;
        low = segment_s[k];
        high = b;
        if (target <= segment_phase[k]) return low;
        s = low + (target - segment_phase[k]) / segment_f[k];
        if (s > high) s = high;
        for (int n = 0; n < 200; n++) begin
            g = phase_in_segment(k, s) - target;
            if (g < 0.0) low = s;
            else high = s;
            s_next = s - g / frequency_in_segment(k, s);
            if (s_next - s <= TIME_TOLERANCE && s - s_next <= TIME_TOLERANCE) return s_next;
            if (high - low <= TIME_TOLERANCE) return high;
            if (!(s_next > low && s_next < high)) s_next = 0.5 * (low + high);
            s = s_next;
        end
        assert (0) else begin
            $error("ring phase %g did not converge", target);
            assertion_failures++;
        end
        return s;
    endfunction

    // Plan the next internal event

    function automatic real next_target();
        if (!load_done) return cycle_modulus - 2.0;
        return real'(cycle_modulus);
    endfunction

    task automatic arm_wake();
        real t_next;
        t_next = t_planned;
        if (reset_pending && t_reset < t_next) t_next = t_reset;
        if (break_pending && t_break < t_next) t_next = t_break;
        t_wake = t_next;
        wake_generation++;
        wake <= #(t_next > $realtime ? t_next - $realtime : 0.0) wake_generation;
    endtask

    task automatic replan();
        real s, s_bound, s_exit, s_release, target, phase_exit;
        int p, way;

        set_sources();
        if (clamp != 0 && (clamp > 0 ? clamp_current(params.vdd, vc1) < 0.0 : clamp_current(0.0, vc1) > 0.0))
            clamp = 0;
        solve_filter();

        target = next_target();
        if (clamp != 0) p = piece_of(vctrl, -clamp);
        else p = piece_of(vctrl, v_slope_at(0.0));
        segment_count = 1;
        segment_s[0] = 0.0;
        segment_phase[0] = phase;
        segment_v[0] = vctrl;
        segment_piece[0] = p;
        segment_f[0] = piece_offset[p] + piece_slope[p] * vctrl;
        planned_kind = EVENT_NONE;

        for (int k = 0; k < MAX_SEGMENTS; k++) begin
            // Bound the target time by the piece's lowest frequency
            s = segment_s[k];
            s_bound = s + (target > segment_phase[k] ? (target - segment_phase[k]) : 0.0)
                      / piece_lowest[segment_piece[k]];
            s_exit = piece_exit(s, segment_piece[k], s_bound);
            way = exit_way;
            if (s_exit >= 0.0) phase_exit = phase_in_segment(k, s_exit);
            if (s_exit < 0.0 || phase_exit >= target) begin
                t_planned = t_state + phase_time(k, target, s_exit < 0.0 ? s_bound : s_exit);
                planned_kind = EVENT_PHASE;
                planned_target = target;
                break;
            end
            p = segment_piece[k] + way;
            if (is_rail[way > 0 ? p - 1 : p]) begin
                t_planned = t_state + s_exit;
                planned_kind = EVENT_RAIL;
                planned_rail = way;
                break;
            end
            if (k + 1 == MAX_SEGMENTS) begin
                t_planned = t_state + s_exit;
                planned_kind = EVENT_NONE;
                break;
            end
            segment_s[k+1] = s_exit;
            segment_phase[k+1] = phase_exit;
            segment_v[k+1] = v_at(s_exit);
            segment_piece[k+1] = p;
            segment_f[k+1] = piece_offset[p] + piece_slope[p] * segment_v[k+1];
            segment_count = k + 2;
        end

        // A clamp may let go first
        if (clamp != 0) begin
            s_release = release_time();
            if (s_release >= 0.0 && t_state + s_release < t_planned) begin
                t_planned = t_state + s_release;
                planned_kind = EVENT_UNCLAMP;
            end
        end

        assert (finite(t_planned) && t_planned >= t_state) else begin
            $error("planned event at %g s before the present %g s", t_planned, t_state);
            assertion_failures++;
        end
        arm_wake();
    endtask

    // Move the state to time t along the present plan
    task automatic advance(input real t);
        real s;
        int k;

        assert (t >= t_last_event - 1.0e-15) else begin
            $error("event at %.15e s before the last one at %.15e s", t, t_last_event);
            assertion_failures++;
        end
        t_last_event = t > t_last_event ? t : t_last_event;
        if (t <= t_state) return;
        s = t - t_state;
        k = segment_count - 1;
        while (k > 0 && segment_s[k] > s) k--;
        phase = phase_in_segment(k, s);
        vctrl = clamp > 0 ? params.vdd : (clamp < 0 ? 0.0 : v_at(s));
        vc1 = u_at(s);
        t_state = t;

        assert (finite(vctrl) && finite(vc1) && finite(phase)) else begin
            $error("state is not finite at %g s", t);
            assertion_failures++;
        end
        assert (vctrl >= -RAIL_TOLERANCE && vctrl <= params.vdd + RAIL_TOLERANCE) else begin
            $error("vctrl %g V outside the rails at %g s", vctrl, t);
            assertion_failures++;
        end
        assert (vc1 >= -RAIL_TOLERANCE && vc1 <= params.vdd + RAIL_TOLERANCE) else begin
            $error("vc1 %g V outside the rails at %g s", vc1, t);
            assertion_failures++;
        end
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > params.vdd) vctrl = params.vdd;
    endtask

    // Divider and retimer

    function automatic int read_modulus();
        int m;
        m = clean_code(modulus_in, 12, "modulus");
        assert (m >= 4 && m <= 15) else begin
            $error("modulus %0d outside 4..15", m);
            assertion_failures++;
            m = m < 4 ? 4 : 15;
        end
        return m;
    endfunction

    // clk_div may lead fb by at most the retimer delay
    function automatic real clk_div_delay();
        assert (params.tretime + clk_div_skew >= 0.0) else begin
            $error("clk_div_skew %g s leads the ring edge", clk_div_skew);
            assertion_failures++;
            return 0.0;
        end
        return params.tretime + clk_div_skew;
    endfunction

    // Load the word one ring period before the divider output, two before fb's ring edge
    task automatic divider_load();
        loaded_modulus = read_modulus();
        load_done = 1'b1;
        first_cycle = 1'b0;
        fb <= #(params.tretime) 1'b0;
        clk_div <= #(clk_div_delay()) 1'b0;
    endtask

    // End the cycle at the ring edge that the retimer passes to fb
    task automatic divider_end(input real t);
        assert (load_done) else begin
            $error("divider cycle ended without loading its word");
            assertion_failures++;
        end
        assert (!fb_is_pending) else begin
            $error("fb edge overrun");
            assertion_failures++;
        end
        t_fb_pending = t + params.tretime;
        fb_pending_modulus = cycle_modulus;
        fb_is_pending = 1'b1;
        fb <= #(params.tretime) 1'b1;
        clk_div <= #(clk_div_delay()) 1'b1;
        phase -= cycle_modulus;
        cycle_modulus = loaded_modulus;
        load_done = 1'b0;
    endtask

    // Restart at the next ring edge, hold two ring cycles, then count a fresh cycle
    task automatic divider_restart();
        real start;
        start = $floor(phase) + 1.0 + 2.0;
        phase -= start;
        cycle_modulus = loaded_modulus;
        load_done = 1'b0;
    endtask

    // Detector

    task automatic detector_clear();
        up = 1'b0;
        dn = 1'b0;
        reset_pending = 1'b0;
    endtask

    // Reset ends: clear the flops and add the charge of a comparison at zero error
    task automatic detector_reset_done();
        real released;
        detector_clear();
        if (params.pulse_given[icp_used] && clamp == 0) begin
            released = (1.0 - params.qkeep) * held_charge;
            held_charge = held_charge - released + params.qhold * pulse_charge;
            vctrl += (pump_scale * params.qzero[icp_used] + released) / params.c2;
            if (vctrl < 0.0) vctrl = 0.0;
            if (vctrl > params.vdd) vctrl = params.vdd;
        end
    endtask

    // One flop set alone starts a pulse
    task automatic detector_set();
        if (up != dn) begin
            t_pulse_start = t_state;
            pulse_up = up;
        end
    endtask

    // Both flops set: clear them after the reset pulse
    task automatic detector_both();
        if (up && dn && !reset_pending) begin
            pulse_charge = 0.0;
            if (params.pulse_given[icp_used] && t_state > t_pulse_start)
                pulse_charge = pump_scale * pulse_table_charge(pulse_up, t_state - t_pulse_start);
            if (params.treset > 0.0) begin
                reset_pending = 1'b1;
                t_reset = t_state + params.treset;
            end else detector_reset_done();
        end
    endtask

    // Event handlers

    function automatic real now();
        return $realtime > t_state ? $realtime : t_state;
    endfunction

    task automatic take_inputs();
        int band_new;
        band_new = clean_code(band_in, band_used, "band");
        icp_used = clean_code(icp_in, icp_used, "icp");
        if (band_new != band_used || break_count == 0) begin
            band_used = band_new;
            build_ring();
        end
    endtask

    always @(wake) begin
        if (running && wake == wake_generation) begin
            if (t_wake > t_state) repeats = 0;
            else if (++repeats > 1000) $fatal(1, "loop model stuck at %.15e s", t_state);
            advance(t_wake > t_state ? t_wake : t_state);
            if (reset_pending && t_reset <= t_state) detector_reset_done();
            else if (break_pending && t_break <= t_state) ;
            else begin
                case (planned_kind)
                    EVENT_PHASE: begin
                        phase = planned_target;
                        if (!load_done) divider_load();
                        else divider_end(t_state);
                    end
                    EVENT_RAIL: begin
                        clamp = planned_rail;
                        vctrl = clamp > 0 ? params.vdd : 0.0;
                    end
                    EVENT_UNCLAMP: clamp = 0;
                    default: ;
                endcase
            end
            replan();
        end
    end

    always @(posedge clk_ref) begin
        if (running && clean_code(pfd_en_in, 0, "pfd_en") == 1 && !up) begin
            advance(now());
            up = 1'b1;
            detector_set();
            detector_both();
            replan();
        end
    end

    always @(posedge fb) begin
        if (fb_is_pending) begin
            fb_time = t_fb_pending;
            fb_modulus = fb_pending_modulus;
            fb_is_pending = 1'b0;
        end
        if (running && clean_code(pfd_en_in, 0, "pfd_en") == 1 && !dn) begin
            advance(fb_time > t_state ? fb_time : t_state);
            dn = 1'b1;
            detector_set();
            detector_both();
            replan();
        end
        -> fb_edge;
    end

    always @(pfd_en_in) begin
        if (running && pfd_en_in !== 1'b1 && (up || dn)) begin
            advance(now());
            detector_clear();
            replan();
        end
    end

    always @(band_in or icp_in or force_en_in or force_sel_in) begin
        if (running) begin
            advance(now());
            take_inputs();
            replan();
        end
    end

    // The divider register takes whatever modulus settles at time 0
    always @(modulus_in) begin
        if (running && first_cycle && !load_done && $realtime == 0.0) begin
            cycle_modulus = read_modulus();
            loaded_modulus = cycle_modulus;
            replan();
        end
    end

    always @(posedge restart_in) begin
        if (running) begin
            advance(now());
            divider_restart();
            replan();
        end
    end

    // Knob changes
    task automatic knobs_changed();
        if (running) begin
            advance(now());
            build_ring();
            replan();
        end
    endtask

    always @(ring_fmax or ring_slope_scale or pump_scale) knobs_changed();

    for (genvar b = 0; b < 16; b++) begin : band_knob
        always @(ring_scale[b]) knobs_changed();
    end

    // Start

    // Set the filter voltages (before or at the start of a run)
    task automatic set_voltages(input real v, input real u);
        if (running) advance(now());
        vctrl = v;
        vc1 = u;
        if (running) begin
            assert (v >= 0.0 && v <= params.vdd && u >= 0.0 && u <= params.vdd) else begin
                $error("start voltages %g V and %g V outside the rails", v, u);
                assertion_failures++;
            end
            clamp = 0;
            replan();
        end
    endtask

    initial begin
        string path;
        fb = 1'b0;
        clk_div = 1'b0;
        t_state = 0.0;
        t_last_event = 0.0;
        phase = 0.0;
        band_used = 8;
        icp_used = 14;
        clamp = 0;
        held_charge = 0.0;
        pulse_charge = 0.0;
        first_cycle = 1'b1;
        load_done = 1'b0;
        detector_clear();

        // Take +params=PATH, else the module parameter
        if (!$value$plusargs("params=%s", path)) path = PARAMS_FILE;
        if (path == "") $fatal(1, "no parameter file: give +params=PATH or PARAMS_FILE");
        params.load(path);
        assert (vctrl >= 0.0 && vctrl <= params.vdd && vc1 >= 0.0 && vc1 <= params.vdd) else begin
            $error("start voltages %g V and %g V outside the rails", vctrl, vc1);
            assertion_failures++;
        end

        cycle_modulus = read_modulus();
        loaded_modulus = cycle_modulus;
        break_count = 0;
        take_inputs();
        running = 1'b1;
        replan();
    end

endmodule

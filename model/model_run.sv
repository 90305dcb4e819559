// Loop model run from a stimulus file
//
// vvp -n X.vvp +params=PATH +stimulus=PATH +records=PATH
//
// Stimulus lines are "TIME_S COMMAND ARGS", times in file order, '#' starts a comment line:
//   mode logic [VCTRL VC1]             first command, at time 0; start voltages default to 0 V
//   mode preset BAND ICP VCTRL VC1     first command, at time 0; logic held in reset
//   word W                             preset: integer modulus; logic: APB write of WORD
//   ref_start DELAY_S                  first reference rising edge DELAY_S after this time
//   ref_period PERIOD_S                the edge already due keeps its time, later edges are PERIOD_S apart
//   ref_stop high|low                  stops at that level, at once or at the next edge that reaches it
//   ref_resume                         next rising edge one period after this time
//   reset_release                      logic: rst_n rises; the bus starts 4 reference cycles later
//   apb_write ADDR DATA                logic: one APB write, hex with or without 0x
//   pfd_enable                         preset: detector enabled half a reference period before the
//                                      first reference edge after this time (or at this time if later)
//   force TAP|off                      preset: vforce onto tap 0..4, or off
//   div_restart 1|0                    preset: level of the divider's restart input
//   knob NAME [BAND] VALUE             sets ring_scale BAND, ring_fmax, ring_slope_scale,
//                                      clk_div_skew or pump_scale
//   finish                             last command
//
// Records, one line per reference rising edge at least half a period before finish, after a
// header line:
//   cycle t_ref t_fb error vctrl vc1 band icp lock busy err modulus fring error_pin
// error = t_fb - t_ref (s) for the nearest fb edge within half a period, else nan in t_fb and
// error. modulus belongs to the divider cycle that ended at t_fb, or to the last one ended if
// there is none. vctrl, vc1 and fring (ring frequency, Hz) are taken at t_ref. busy and err come
// from STATUS, read over APB every second reference cycle in logic mode, so they lag by up to
// three cycles; they are 0 in preset mode. error_pin is the error output. A bit that is unknown
// (lock, busy, err and error_pin before reset or before the first STATUS read) is written as -1.
// Any parse error, missing file or failed model assertion ends the run through $fatal.

`timescale 1s / 1fs

module model_run;

    localparam int MAX_COMMANDS = 4096;
    localparam int FB_HISTORY = 16;
    localparam int MAX_ROWS = 64;

    typedef enum int {
        COMMAND_MODE, COMMAND_WORD, COMMAND_REF_START, COMMAND_REF_PERIOD, COMMAND_REF_STOP,
        COMMAND_REF_RESUME, COMMAND_RESET_RELEASE, COMMAND_APB_WRITE, COMMAND_PFD_ENABLE,
        COMMAND_FORCE, COMMAND_RESTART, COMMAND_KNOB, COMMAND_FINISH
    } command_t;

    // Testbench drive
    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [31:0] pwdata = 32'h0;
    logic        preset = 1'b0;
    logic [3:0]  preset_band = 4'd8;
    logic [5:0]  preset_icp = 6'd14;
    logic [3:0]  preset_modulus = 4'd12;
    logic        preset_pfd_en = 1'b0;
    logic        preset_force_en = 1'b0;
    logic [4:0]  preset_force_sel = 5'b00000;
    logic        preset_div_restart = 1'b0;
    logic [31:0] prdata;
    logic        pready;
    logic        lock;
    logic        error_pin;
    logic        fb;
    logic        clk_div;

    delmash_model dut (
        .clk_ref            (clk_ref),
        .rst_n              (rst_n),
        .psel               (psel),
        .penable            (penable),
        .pwrite             (pwrite),
        .paddr              (paddr),
        .pwdata             (pwdata),
        .prdata             (prdata),
        .pready             (pready),
        .lock               (lock),
        .error              (error_pin),
        .fb                 (fb),
        .clk_div            (clk_div),
        .preset             (preset),
        .preset_band        (preset_band),
        .preset_icp         (preset_icp),
        .preset_modulus     (preset_modulus),
        .preset_pfd_en      (preset_pfd_en),
        .preset_force_en    (preset_force_en),
        .preset_force_sel   (preset_force_sel),
        .preset_div_restart (preset_div_restart)
    );

    // Parsed stimulus
    int       command_count;
    real      command_time [0:MAX_COMMANDS-1];
    command_t command_kind [0:MAX_COMMANDS-1];
    real      command_value [0:MAX_COMMANDS-1][0:3];
    int       command_number [0:MAX_COMMANDS-1][0:1];
    int       command_line [0:MAX_COMMANDS-1];
    bit       logic_mode;

    string    stimulus_path;
    string    records_path;
    int       records;
    int       line_number;
    string    line_text;

    // Parsing

    task automatic reject(input string reason);
        $fatal(1, "%s:%0d: %s: %s", stimulus_path, line_number, reason, line_text);
    endtask

    task automatic parse_real(input string token, output real value);
        string rest;
        if ($sscanf(token, "%f%s", value, rest) != 1) reject($sformatf("not a number '%s'", token));
        if (value != value || value > 1.0e300 || value < -1.0e300) reject($sformatf("not finite '%s'", token));
    endtask

    task automatic parse_int(input string token, input int low, input int high, output int value);
        string rest;
        if ($sscanf(token, "%d%s", value, rest) != 1) reject($sformatf("not an integer '%s'", token));
        if (value < low || value > high) reject($sformatf("%0d outside %0d..%0d", value, low, high));
    endtask

    task automatic parse_hex(input string token, output int value);
        string rest;
        string digits;
        digits = token;
        if (token.len() > 2 && (token.substr(0, 1) == "0x" || token.substr(0, 1) == "0X"))
            digits = token.substr(2, token.len() - 1);
        if ($sscanf(digits, "%h%s", value, rest) != 1) reject($sformatf("not a hex number '%s'", token));
    endtask

    task automatic expect_args(input int count, input int low, input int high);
        if (count < low || count > high) reject("wrong number of arguments");
    endtask

    task automatic read_stimulus(input string path);
        int       fd;
        int       count;
        real      time_s;
        real      previous;
        bit       finished;
        command_t kind;
        real      value0, value1;
        int       number0, number1;
        string    token0, token1, token2, token3, token4, token5, token6, token7;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open stimulus file '%s'", path);
        command_count = 0;
        line_number = 0;
        previous = 0.0;
        finished = 1'b0;
        while ($fgets(line_text, fd) > 0) begin
            line_number++;
            count = $sscanf(line_text, "%s %s %s %s %s %s %s %s", token0, token1, token2, token3,
                            token4, token5, token6, token7);
            if (count <= 0 || token0.substr(0, 0) == "#") continue;
            if (count < 2) reject("no command");
            if (finished) reject("command after finish");
            if (command_count == MAX_COMMANDS) reject("too many commands");
            parse_real(token0, time_s);
            if (time_s < previous) reject("time goes back");
            previous = time_s;
            count -= 2;
            value0 = 0.0;
            value1 = 0.0;
            number0 = 0;
            number1 = 0;

            // Modes first, each other command only in its own mode
            if (command_count == 0 && token1 != "mode") reject("the first command must be mode");
            if (token1 == "mode") begin
                if (command_count != 0 || time_s != 0.0) reject("mode must be the first command, at time 0");
                kind = COMMAND_MODE;
                if (token2 == "logic") begin
                    expect_args(count, 1, 3);
                    if (count == 2) reject("give both VCTRL and VC1");
                    logic_mode = 1'b1;
                    if (count == 3) begin
                        parse_real(token3, value0);
                        parse_real(token4, value1);
                    end
                end else if (token2 == "preset") begin
                    expect_args(count, 5, 5);
                    logic_mode = 1'b0;
                    parse_int(token3, 0, 15, number0);
                    parse_int(token4, 0, 63, number1);
                    parse_real(token5, value0);
                    parse_real(token6, value1);
                end else reject("mode is logic or preset");
            end else if (token1 == "word") begin
                expect_args(count, 1, 1);
                kind = COMMAND_WORD;
                parse_real(token2, value0);
                if (!logic_mode && (value0 != $floor(value0) || value0 < 4.0 || value0 > 15.0))
                    reject("a preset word is an integer modulus 4..15");
                if (logic_mode && (value0 < 0.0 || value0 >= 16.0)) reject("word outside the WORD register");
            end else if (token1 == "ref_start") begin
                expect_args(count, 1, 1);
                kind = COMMAND_REF_START;
                parse_real(token2, value0);
                if (value0 < 0.0) reject("negative delay");
            end else if (token1 == "ref_period") begin
                expect_args(count, 1, 1);
                kind = COMMAND_REF_PERIOD;
                parse_real(token2, value0);
                if (!(value0 > 0.0)) reject("period must be positive");
            end else if (token1 == "ref_stop") begin
                expect_args(count, 1, 1);
                kind = COMMAND_REF_STOP;
                if (token2 == "high") number0 = 1;
                else if (token2 == "low") number0 = 0;
                else reject("ref_stop takes high or low");
            end else if (token1 == "ref_resume") begin
                expect_args(count, 0, 0);
                kind = COMMAND_REF_RESUME;
            end else if (token1 == "reset_release") begin
                expect_args(count, 0, 0);
                if (!logic_mode) reject("reset_release is for logic mode");
                kind = COMMAND_RESET_RELEASE;
            end else if (token1 == "apb_write") begin
                expect_args(count, 2, 2);
                if (!logic_mode) reject("apb_write is for logic mode");
                kind = COMMAND_APB_WRITE;
                parse_hex(token2, number0);
                parse_hex(token3, number1);
                if (number0 < 0 || number0 > 15) reject("address outside 0..F");
            end else if (token1 == "pfd_enable") begin
                expect_args(count, 0, 0);
                if (logic_mode) reject("pfd_enable is for preset mode");
                kind = COMMAND_PFD_ENABLE;
            end else if (token1 == "force") begin
                expect_args(count, 1, 1);
                if (logic_mode) reject("force is for preset mode");
                kind = COMMAND_FORCE;
                if (token2 == "off") number0 = -1;
                else parse_int(token2, 0, 4, number0);
            end else if (token1 == "div_restart") begin
                expect_args(count, 1, 1);
                if (logic_mode) reject("div_restart is for preset mode");
                kind = COMMAND_RESTART;
                parse_int(token2, 0, 1, number0);
            end else if (token1 == "knob") begin
                expect_args(count, 2, 3);
                kind = COMMAND_KNOB;
                if (token2 == "ring_scale") begin
                    if (count != 3) reject("knob ring_scale takes BAND and VALUE");
                    number0 = 0;
                    parse_int(token3, 0, 15, number1);
                    parse_real(token4, value0);
                end else begin
                    if (count != 2) reject("this knob takes one VALUE");
                    if (token2 == "ring_fmax") number0 = 1;
                    else if (token2 == "ring_slope_scale") number0 = 2;
                    else if (token2 == "clk_div_skew") number0 = 3;
                    else if (token2 == "pump_scale") number0 = 4;
                    else reject($sformatf("unknown knob '%s'", token2));
                    parse_real(token3, value0);
                end
            end else if (token1 == "finish") begin
                expect_args(count, 0, 0);
                kind = COMMAND_FINISH;
                finished = 1'b1;
            end else reject($sformatf("unknown command '%s'", token1));

            // Store the command
            command_time[command_count] = time_s;
            command_line[command_count] = line_number;
            command_kind[command_count] = kind;
            command_value[command_count][0] = value0;
            command_value[command_count][1] = value1;
            command_number[command_count][0] = number0;
            command_number[command_count][1] = number1;
            command_count++;
        end
        $fclose(fd);
        if (command_count == 0) $fatal(1, "%s: no commands", path);
        if (!finished) $fatal(1, "%s: no finish command", path);
    endtask

    // Reference source

    real ref_period;
    real ref_period_next;
    real t_rise;
    real t_next;
    bit  next_level;
    bit  ref_running;
    bit  ref_started;
    int  stop_level;
    int  ref_generation;
    int  ref_wake;

    task automatic ref_schedule(input real t, input bit level);
        t_next = t;
        next_level = level;
        ref_generation++;
        ref_wake <= #(t > $realtime ? t - $realtime : 0.0) ref_generation;
    endtask

    task automatic ref_cancel();
        ref_generation++;
        ref_running = 1'b0;
    endtask

    always @(ref_wake) begin
        if (ref_wake == ref_generation && ref_running) begin
            clk_ref = next_level;
            if (next_level) begin
                t_rise = t_next;
                ref_period = ref_period_next;
                open_row(t_rise, ref_period);
            end
            if (stop_level == int'(next_level)) ref_cancel();
            else if (next_level) ref_schedule(t_rise + 0.5 * ref_period, 1'b0);
            else ref_schedule(t_rise + ref_period, 1'b1);
        end
    end

    // APB master, with STATUS reads between writes

    int          write_count;
    int          write_done;
    int          write_address [0:MAX_COMMANDS-1];
    int          write_data [0:MAX_COMMANDS-1];
    int          bus_phase;
    int          bus_holdoff;
    logic [31:0] status;

    always @(posedge clk_ref) begin
        if (bus_phase == 2) begin
            if (!pwrite) status = prdata;
            bus_phase = 0;
        end else if (bus_phase == 1) begin
            penable <= 1'b1;
            bus_phase = 2;
        end
        if (bus_holdoff > 0 && rst_n === 1'b1) bus_holdoff--;
        if (bus_phase == 0) begin
            if (logic_mode && rst_n === 1'b1 && bus_holdoff == 0) begin
                psel <= 1'b1;
                penable <= 1'b0;
                if (write_done < write_count) begin
                    pwrite <= 1'b1;
                    paddr <= write_address[write_done][3:0];
                    pwdata <= write_data[write_done];
                    write_done++;
                end else begin
                    pwrite <= 1'b0;
                    paddr <= 4'hC;
                end
                bus_phase = 1;
            end else begin
                psel <= 1'b0;
                penable <= 1'b0;
            end
        end
    end

    // Records

    real fb_times [0:FB_HISTORY-1];
    int  fb_moduli [0:FB_HISTORY-1];
    int  fb_count;

    int  row_count;
    int  row_closed;
    real row_t [0:MAX_ROWS-1];
    real row_period [0:MAX_ROWS-1];
    real row_vctrl [0:MAX_ROWS-1];
    real row_vc1 [0:MAX_ROWS-1];
    real row_fring [0:MAX_ROWS-1];
    int  row_band [0:MAX_ROWS-1];
    int  row_icp [0:MAX_ROWS-1];
    int  row_lock [0:MAX_ROWS-1];
    int  row_busy [0:MAX_ROWS-1];
    int  row_err [0:MAX_ROWS-1];
    int  row_error_pin [0:MAX_ROWS-1];
    int  row_wake;

    always @(dut.fb_edge) begin
        fb_times[fb_count % FB_HISTORY] = dut.fb_time;
        fb_moduli[fb_count % FB_HISTORY] = dut.fb_modulus;
        fb_count++;
    end

    function automatic int bit_value(input logic value);
        return value === 1'b1 ? 1 : (value === 1'b0 ? 0 : -1);
    endfunction

    // Take the reference edge's values now, write the line half a period later
    task automatic open_row(input real t, input real period);
        int r;
        r = row_count % MAX_ROWS;
        if (row_count - row_closed >= MAX_ROWS) $fatal(1, "record rows overrun");
        row_t[r] = t;
        row_period[r] = period;
        row_vctrl[r] = dut.vctrl_at(t);
        row_vc1[r] = dut.vc1_at(t);
        row_fring[r] = dut.ring_frequency_at(t);
        row_band[r] = dut.band_used;
        row_icp[r] = dut.icp_used;
        row_lock[r] = bit_value(lock);
        row_busy[r] = logic_mode ? bit_value(status[1]) : 0;
        row_err[r] = logic_mode ? ($isunknown(status[6:2]) ? -1 : int'(status[6:2])) : 0;
        row_error_pin[r] = bit_value(error_pin);
        row_count++;
        row_wake <= #(0.5 * period) row_count;
    endtask

    always @(row_wake) begin
        while (row_closed < row_count && row_t[row_closed % MAX_ROWS]
               + 0.5 * row_period[row_closed % MAX_ROWS] <= $realtime + 1.0e-15)
            close_row();
    end

    task automatic close_row();
        int  r;
        int  best;
        int  modulus;
        real distance;
        real best_distance;
        r = row_closed % MAX_ROWS;
        best = -1;
        best_distance = 0.0;

        // Pick the nearest fb edge, the earlier one on a tie
        for (int k = fb_count - 1; k >= 0 && k >= fb_count - FB_HISTORY; k--) begin
            distance = fb_times[k % FB_HISTORY] - row_t[r];
            if (distance < 0.0) distance = -distance;
            if (distance <= 0.5 * row_period[r] && (best < 0 || distance <= best_distance)) begin
                best = k;
                best_distance = distance;
            end
        end
        modulus = best >= 0 ? fb_moduli[best % FB_HISTORY]
                  : (fb_count > 0 ? fb_moduli[(fb_count - 1) % FB_HISTORY] : dut.cycle_modulus);

        if (best >= 0)
            $fwrite(records, "%0d %.12e %.12e %.6e", row_closed, row_t[r], fb_times[best % FB_HISTORY],
                    fb_times[best % FB_HISTORY] - row_t[r]);
        else
            $fwrite(records, "%0d %.12e nan nan", row_closed, row_t[r]);
        $fwrite(records, " %.9f %.9f %0d %0d %0d %0d %0d %0d %.9e %0d\n", row_vctrl[r], row_vc1[r], row_band[r],
                row_icp[r], row_lock[r], row_busy[r], row_err[r], modulus, row_fring[r], row_error_pin[r]);
        row_closed++;
    endtask

    // Commands

    task automatic run_command(input int i);
        int tap;
        case (command_kind[i])
            COMMAND_MODE: begin
                preset = !logic_mode;
                if (!logic_mode) begin
                    preset_band = command_number[i][0];
                    preset_icp = command_number[i][1];
                end
                dut.set_voltages(command_value[i][0], command_value[i][1]);
            end
            COMMAND_WORD: begin
                if (logic_mode) begin
                    write_address[write_count] = 0;
                    write_data[write_count] = $rtoi(command_value[i][0] * 65536.0 + 0.5);
                    write_count++;
                end else preset_modulus = $rtoi(command_value[i][0]);
            end
            COMMAND_REF_START: begin
                if (ref_started) $fatal(1, "%s:%0d: reference already started", stimulus_path, command_line[i]);
                ref_started = 1'b1;
                ref_running = 1'b1;
                ref_period_next = 1.0 / dut.params.fref;
                ref_schedule($realtime + command_value[i][0], 1'b1);
            end
            COMMAND_REF_PERIOD: ref_period_next = command_value[i][0];
            COMMAND_REF_STOP: begin
                stop_level = command_number[i][0];
                if (!ref_running || int'(clk_ref) == stop_level) ref_cancel();
            end
            COMMAND_REF_RESUME: begin
                if (ref_running || !ref_started)
                    $fatal(1, "%s:%0d: ref_resume while the reference runs or before it started",
                           stimulus_path, command_line[i]);
                stop_level = -1;
                ref_running = 1'b1;
                ref_period = ref_period_next;
                t_rise = $realtime;
                if (clk_ref) ref_schedule($realtime + 0.5 * ref_period, 1'b0);
                else ref_schedule($realtime + ref_period, 1'b1);
            end
            COMMAND_RESET_RELEASE: begin
                rst_n = 1'b1;
                bus_holdoff = 4;
            end
            COMMAND_APB_WRITE: begin
                write_address[write_count] = command_number[i][0];
                write_data[write_count] = command_number[i][1];
                write_count++;
            end
            COMMAND_PFD_ENABLE: fork
                pfd_enable_at_edge();
            join_none
            COMMAND_FORCE: begin
                tap = command_number[i][0];
                preset_force_en = tap >= 0;
                preset_force_sel = tap >= 0 ? 5'b00001 << tap : 5'b00000;
            end
            COMMAND_RESTART: preset_div_restart = command_number[i][0];
            COMMAND_KNOB: begin
                case (command_number[i][0])
                    0: dut.ring_scale[command_number[i][1]] = command_value[i][0];
                    1: dut.ring_fmax = command_value[i][0];
                    2: dut.ring_slope_scale = command_value[i][0];
                    3: dut.clk_div_skew = command_value[i][0];
                    default: dut.pump_scale = command_value[i][0];
                endcase
            end
            default: finish_run();
        endcase
    endtask

    // Enable half a period ahead of the next reference edge so that it pairs with the nearest fb edge
    task automatic pfd_enable_at_edge();
        real t_edge;
        wait (ref_running);
        t_edge = clk_ref ? t_rise + ref_period : t_next;
        if (t_edge - 0.5 * ref_period_next > $realtime) #(t_edge - 0.5 * ref_period_next - $realtime);
        preset_pfd_en = 1'b1;
    endtask

    task automatic finish_run();
        $fclose(records);
        if (dut.assertion_failures > 0)
            $fatal(1, "%0d model assertions failed", dut.assertion_failures);
        $display("model_run: %0d records, %0d fb edges, finished at %g s", row_closed, fb_count, $realtime);
        $finish;
    endtask

    initial begin
        rst_n = 1'b0;
        stop_level = -1;
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no stimulus file: give +stimulus=PATH");
        if (!$value$plusargs("records=%s", records_path)) $fatal(1, "no records file: give +records=PATH");
        read_stimulus(stimulus_path);
        records = $fopen(records_path, "w");
        if (records == 0) $fatal(1, "cannot write records file '%s'", records_path);
        $fwrite(records, "cycle t_ref t_fb error vctrl vc1 band icp lock busy err modulus fring error_pin\n");
        wait (dut.running);
        for (int i = 0; i < command_count; i++) begin
            if (command_time[i] > $realtime) #(command_time[i] - $realtime);
            run_command(i);
        end
    end

endmodule

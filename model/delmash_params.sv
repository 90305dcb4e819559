// Loop model parameter file

// Optional pulse charge keys, written by benches/fit.py for the codes whose pulses were measured:
//   npulse N              number of pulse widths, at most MAX_PULSE
//   wpulse I W            pulse width I (0..npulse-1) beyond coincident edges, increasing, s
//   qzero CODE Q          charge into vctrl of one comparison with coincident ref and fb, C (signed)
//   qup CODE I Q          charge into vctrl of a comparison with fb late by wpulse I, less qzero, C
//   qdn CODE I Q          charge out of vctrl of a comparison with fb early by wpulse I, plus qzero, C
//   qhold H               share of a pulse's charge that reaches vctrl only at later comparisons (0..1)
//   qkeep K               share of the held charge that stays held at each comparison (0..1)
// The charges are those of a long run of equal comparisons. A code with qzero needs qup and qdn at every
// width. While one of up and dn is on alone, its pump drives (1 - qhold) times the slope of the
// piecewise-linear charge between widths, past the last width the last slope. While both are on it drives
// nothing. When the reset ends, qzero and (1 - qkeep) of the held charge reach vctrl, and qhold of this
// comparison's charge is added to what stays held. Codes without these keys run at iup and idn throughout.

`timescale 1s / 1fs

module delmash_params;

    localparam int BANDS = 16;
    localparam int CODES = 64;
    localparam int TAPS = 5;
    localparam int MAX_POINTS = 64;
    localparam int MAX_PULSE = 8;
    localparam int SCALARS = 10;

    string corner;
    real   fref;
    real   vdd;
    real   r1;
    real   c1;
    real   c2;
    real   treset;
    real   tretime;
    real   rforce;
    real   rforce_c1;
    real   ileak;
    int    nv;
    real   vtap [0:TAPS-1];
    real   vpoint [0:MAX_POINTS-1];
    real   ftable [0:BANDS-1][0:MAX_POINTS-1];
    real   iup [0:CODES-1];
    real   idn [0:CODES-1];
    bit    code_given [0:CODES-1];
    int    npulse;
    real   wpulse [0:MAX_PULSE-1];
    real   qzero [0:CODES-1];
    real   qup [0:CODES-1][0:MAX_PULSE-1];
    real   qdn [0:CODES-1][0:MAX_PULSE-1];
    bit    pulse_given [0:CODES-1];
    real   qhold;
    real   qkeep;
    bit    loaded;

    // Seen flags for the completeness check
    bit    scalar_seen [0:SCALARS-1];
    bit    corner_seen;
    bit    nv_seen;
    bit    vtap_seen [0:TAPS-1];
    bit    vpoint_seen [0:MAX_POINTS-1];
    bit    f_seen [0:BANDS-1][0:MAX_POINTS-1];
    bit    iup_seen [0:CODES-1];
    bit    idn_seen [0:CODES-1];
    bit    npulse_seen;
    bit    qhold_seen;
    bit    qkeep_seen;
    bit    wpulse_seen [0:MAX_PULSE-1];
    bit    qzero_seen [0:CODES-1];
    bit    qup_seen [0:CODES-1][0:MAX_PULSE-1];
    bit    qdn_seen [0:CODES-1][0:MAX_PULSE-1];

    string source;
    int    line_number;
    string line_text;

    function automatic string scalar_name(input int index);
        case (index)
            0: return "fref";
            1: return "vdd";
            2: return "r1";
            3: return "c1";
            4: return "c2";
            5: return "treset";
            6: return "tretime";
            7: return "rforce";
            8: return "rforce_c1";
            default: return "ileak";
        endcase
    endfunction

    function automatic int scalar_index(input string key);
        for (int i = 0; i < SCALARS; i++)
            if (key == scalar_name(i)) return i;
        return -1;
    endfunction

    // Report a bad line and stop
    task automatic reject(input string reason);
        $fatal(1, "%s:%0d: %s: %s", source, line_number, reason, line_text);
    endtask

    // Parse one number token, rejecting trailing characters and non-finite values
    task automatic parse_real(input string token, output real value);
        string rest;
        if ($sscanf(token, "%f%s", value, rest) != 1) reject($sformatf("not a number '%s'", token));
        if (value != value || value > 1.0e300 || value < -1.0e300) reject($sformatf("not finite '%s'", token));
    endtask

    task automatic parse_index(input string token, input int limit, output int value);
        string rest;
        if ($sscanf(token, "%d%s", value, rest) != 1) reject($sformatf("not an integer '%s'", token));
        if (value < 0 || value >= limit) reject($sformatf("index %0d outside 0..%0d", value, limit - 1));
    endtask

    task automatic expect_count(input int count, input int wanted);
        if (count != wanted) reject($sformatf("expected %0d fields, found %0d", wanted, count));
    endtask

    task automatic set_scalar(input int index, input real value);
        if (scalar_seen[index]) reject("key given twice");
        scalar_seen[index] = 1'b1;
        case (index)
            0: fref = value;
            1: vdd = value;
            2: r1 = value;
            3: c1 = value;
            4: c2 = value;
            5: treset = value;
            6: tretime = value;
            7: rforce = value;
            8: rforce_c1 = value;
            default: ileak = value;
        endcase
    endtask

    // Read the file
    task automatic load(input string path);
        int    fd;
        int    count;
        int    index;
        int    band;
        string key;
        string field0, field1, field2, field3;
        real   value;

        source = path;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file '%s'", path);
        line_number = 0;
        while ($fgets(line_text, fd) > 0) begin
            line_number++;
            count = $sscanf(line_text, "%s %s %s %s %s", key, field0, field1, field2, field3);
            if (count <= 0 || key.substr(0, 0) == "#") continue;
            if (key == "corner") begin
                expect_count(count, 2);
                if (corner_seen) reject("key given twice");
                corner_seen = 1'b1;
                corner = field0;
            end else if (scalar_index(key) >= 0) begin
                expect_count(count, 2);
                parse_real(field0, value);
                set_scalar(scalar_index(key), value);
            end else if (key == "nv") begin
                expect_count(count, 2);
                if (nv_seen) reject("key given twice");
                parse_index(field0, MAX_POINTS + 1, nv);
                nv_seen = 1'b1;
            end else if (key == "vtap") begin
                expect_count(count, 3);
                parse_index(field0, TAPS, index);
                parse_real(field1, value);
                if (vtap_seen[index]) reject("key given twice");
                vtap_seen[index] = 1'b1;
                vtap[index] = value;
            end else if (key == "v") begin
                expect_count(count, 3);
                parse_index(field0, MAX_POINTS, index);
                parse_real(field1, value);
                if (vpoint_seen[index]) reject("key given twice");
                vpoint_seen[index] = 1'b1;
                vpoint[index] = value;
            end else if (key == "f") begin
                expect_count(count, 4);
                parse_index(field0, BANDS, band);
                parse_index(field1, MAX_POINTS, index);
                parse_real(field2, value);
                if (f_seen[band][index]) reject("key given twice");
                if (!(value > 0.0)) reject("ring frequency must be positive");
                f_seen[band][index] = 1'b1;
                ftable[band][index] = value;
            end else if (key == "iup" || key == "idn") begin
                expect_count(count, 3);
                parse_index(field0, CODES, index);
                parse_real(field1, value);
                if (value < 0.0) reject("pump current must not be negative");
                if (key == "iup") begin
                    if (iup_seen[index]) reject("key given twice");
                    iup_seen[index] = 1'b1;
                    iup[index] = value;
                end else begin
                    if (idn_seen[index]) reject("key given twice");
                    idn_seen[index] = 1'b1;
                    idn[index] = value;
                end
            end else if (key == "npulse") begin
                expect_count(count, 2);
                if (npulse_seen) reject("key given twice");
                parse_index(field0, MAX_PULSE + 1, npulse);
                npulse_seen = 1'b1;
            end else if (key == "qhold" || key == "qkeep") begin
                expect_count(count, 2);
                parse_real(field0, value);
                if (value < 0.0 || value >= 1.0) reject("share must lie in 0 to 1");
                if (key == "qhold") begin
                    if (qhold_seen) reject("key given twice");
                    qhold_seen = 1'b1;
                    qhold = value;
                end else begin
                    if (qkeep_seen) reject("key given twice");
                    qkeep_seen = 1'b1;
                    qkeep = value;
                end
            end else if (key == "wpulse") begin
                expect_count(count, 3);
                parse_index(field0, MAX_PULSE, index);
                parse_real(field1, value);
                if (wpulse_seen[index]) reject("key given twice");
                if (!(value > 0.0)) reject("pulse width must be positive");
                wpulse_seen[index] = 1'b1;
                wpulse[index] = value;
            end else if (key == "qzero") begin
                expect_count(count, 3);
                parse_index(field0, CODES, index);
                parse_real(field1, value);
                if (qzero_seen[index]) reject("key given twice");
                qzero_seen[index] = 1'b1;
                qzero[index] = value;
            end else if (key == "qup" || key == "qdn") begin
                expect_count(count, 4);
                parse_index(field0, CODES, index);
                parse_index(field1, MAX_PULSE, band);
                parse_real(field2, value);
                if (value < 0.0) reject("pulse charge must not be negative");
                if (key == "qup") begin
                    if (qup_seen[index][band]) reject("key given twice");
                    qup_seen[index][band] = 1'b1;
                    qup[index][band] = value;
                end else begin
                    if (qdn_seen[index][band]) reject("key given twice");
                    qdn_seen[index][band] = 1'b1;
                    qdn[index][band] = value;
                end
            end else begin
                reject($sformatf("unknown key '%s'", key));
            end
        end
        $fclose(fd);
        check(path);
        loaded = 1'b1;
    endtask

    // Check that the file is complete and physical
    task automatic check(input string path);
        int codes;

        if (!corner_seen) $fatal(1, "%s: missing key corner", path);
        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i]) $fatal(1, "%s: missing key %s", path, scalar_name(i));
        if (!nv_seen) $fatal(1, "%s: missing key nv", path);
        if (nv < 2) $fatal(1, "%s: nv %0d, at least 2 points needed", path, nv);
        for (int i = 0; i < TAPS; i++)
            if (!vtap_seen[i]) $fatal(1, "%s: missing key vtap %0d", path, i);
        for (int i = 0; i < MAX_POINTS; i++) begin
            if (i < nv && !vpoint_seen[i]) $fatal(1, "%s: missing key v %0d", path, i);
            if (i >= nv && vpoint_seen[i]) $fatal(1, "%s: v %0d beyond nv %0d", path, i, nv);
            for (int b = 0; b < BANDS; b++) begin
                if (i < nv && !f_seen[b][i]) $fatal(1, "%s: missing key f %0d %0d", path, b, i);
                if (i >= nv && f_seen[b][i]) $fatal(1, "%s: f %0d %0d beyond nv %0d", path, b, i, nv);
            end
        end
        for (int i = 1; i < nv; i++)
            if (!(vpoint[i] > vpoint[i-1])) $fatal(1, "%s: v %0d is not above v %0d", path, i, i - 1);

        // Pump codes come in up and down pairs
        codes = 0;
        for (int i = 0; i < CODES; i++) begin
            if (iup_seen[i] != idn_seen[i]) $fatal(1, "%s: pump code %0d has only one of iup and idn", path, i);
            code_given[i] = iup_seen[i];
            codes += iup_seen[i];
        end
        if (codes == 0) $fatal(1, "%s: missing keys iup and idn", path);
        check_pulses(path);

        if (!(fref > 0.0 && vdd > 0.0 && r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && rforce > 0.0 && rforce_c1 > 0.0))
            $fatal(1, "%s: fref, vdd, r1, c1, c2, rforce and rforce_c1 must be positive", path);
        if (treset < 0.0 || tretime < 0.0) $fatal(1, "%s: treset and tretime must not be negative", path);
        for (int i = 0; i < TAPS; i++)
            if (vtap[i] < 0.0 || vtap[i] > vdd) $fatal(1, "%s: vtap %0d outside the rails", path, i);
    endtask

    // Check the pulse charge tables
    task automatic check_pulses(input string path);
        bit any;
        any = 1'b0;
        for (int i = 0; i < MAX_PULSE; i++) begin
            if (wpulse_seen[i] && (!npulse_seen || i >= npulse))
                $fatal(1, "%s: wpulse %0d beyond npulse", path, i);
            if (npulse_seen && i < npulse && !wpulse_seen[i]) $fatal(1, "%s: missing key wpulse %0d", path, i);
            if (npulse_seen && i > 0 && i < npulse && !(wpulse[i] > wpulse[i-1]))
                $fatal(1, "%s: wpulse %0d is not above wpulse %0d", path, i, i - 1);
        end
        for (int c = 0; c < CODES; c++) begin
            pulse_given[c] = qzero_seen[c];
            any |= qzero_seen[c];
            for (int i = 0; i < MAX_PULSE; i++) begin
                if ((qup_seen[c][i] || qdn_seen[c][i]) && !qzero_seen[c])
                    $fatal(1, "%s: pump code %0d has qup or qdn without qzero", path, c);
                if (qzero_seen[c] && (!npulse_seen || i >= npulse) && (qup_seen[c][i] || qdn_seen[c][i]))
                    $fatal(1, "%s: qup or qdn %0d %0d beyond npulse", path, c, i);
                if (qzero_seen[c] && i < npulse && !(qup_seen[c][i] && qdn_seen[c][i]))
                    $fatal(1, "%s: missing key qup or qdn %0d %0d", path, c, i);
                if (qzero_seen[c] && i > 0 && i < npulse && (qup[c][i] < qup[c][i-1] || qdn[c][i] < qdn[c][i-1]))
                    $fatal(1, "%s: pulse charge of code %0d falls from width %0d to %0d", path, c, i - 1, i);
            end
            if (qzero_seen[c] && !code_given[c])
                $fatal(1, "%s: pump code %0d has pulse charges but no iup and idn", path, c);
        end
        if (any && !(npulse_seen && npulse > 0)) $fatal(1, "%s: pulse charges need npulse of 1 or more", path);
        if (npulse_seen && !(qhold_seen && qkeep_seen)) $fatal(1, "%s: npulse needs qhold and qkeep", path);
        if (!npulse_seen && (qhold_seen || qkeep_seen)) $fatal(1, "%s: qhold and qkeep need npulse", path);
    endtask

endmodule

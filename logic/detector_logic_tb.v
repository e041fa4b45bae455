// Enable and blanking logic testbench
`timescale 1ns / 1ps

module detector_logic_tb;

    reg C_A = 0, C_B = 0, CK = 0, PD = 0, BIAS_OK = 1;
    wire EN1, EN2, EN, ENB, BLANK;
    integer checks = 0;

    detector_logic dut (.C_A(C_A), .C_B(C_B), .CK(CK), .PD(PD), .BIAS_OK(BIAS_OK),
                        .EN1(EN1), .EN2(EN2), .EN(EN), .ENB(ENB), .BLANK(BLANK));

    // Compare every output with the values the plan's equations give
    task check_outputs(input en1, input en2, input blank, input [255:0] what);
        begin
            #1;
            checks = checks + 1;
            if (EN1 !== en1 || EN2 !== en2 || EN !== (en1 | en2 | CK) || ENB !== ~(en1 | en2 | CK)
                || BLANK !== blank)
                $fatal(1, "%0t ns %0s: EN1 %b EN2 %b EN %b ENB %b BLANK %b, expected EN1 %b EN2 %b EN %b BLANK %b",
                       $time, what, EN1, EN2, EN, ENB, BLANK, en1, en2, en1 | en2 | CK, blank);
        end
    endtask

    // One CK period of the given length with CK high for 100 ns
    task clock(input real period);
        begin
            CK = 1;
            #100;
            CK = 0;
            #(period - 100);
        end
    endtask

    real period;
    real phase;
    real bias_ok_at;
    real blank_at;
    integer rate, step, edges, combo;

    initial begin
        // The clear is an edge in the model, so PD rises once from low to start from a known count
        #5 PD = 1;

        // Every combination of C_A, C_B, CK and PD, with the counter cleared
        $display("combinations of C_A, C_B, CK and PD");
        for (combo = 0; combo < 16; combo = combo + 1) begin
            PD = 1;
            #10;
            {C_A, C_B, CK, PD} = combo[3:0];
            check_outputs(C_A & ~PD, C_B & ~PD, 1'b1, "combination");
        end

        // The PD-to-CK phase over a whole period at both rates: BIAS_OK rises 1 ns after PD falls, and BLANK
        // must fall six to seven periods after BIAS_OK
        for (rate = 0; rate < 2; rate = rate + 1) begin
            period = rate ? 1000.0 / 3.0 : 2000.0 / 3.0;
            $display("phase sweep at %0.2f MHz", 1000.0 / period);
            for (step = 0; step < 16; step = step + 1) begin
                CK = 0; C_A = 0; C_B = 0; PD = 1; BIAS_OK = 0;
                #50;
                check_outputs(0, 0, 1, "power-down");
                PD = 0;
                #1 BIAS_OK = 1;
                bias_ok_at = $realtime;
                phase = 1.0 + step * period / 16.0;
                #(phase);
                blank_at = -1.0;
                for (edges = 0; edges < 9; edges = edges + 1) begin
                    if (BLANK !== 1 && blank_at < 0)
                        $fatal(1, "%0t ns: BLANK fell before the seventh counted edge", $time);
                    CK = 1;
                    #1;
                    if (BLANK === 0 && blank_at < 0)
                        blank_at = $realtime - 1.0;
                    #99 CK = 0;
                    #(period - 100);
                end
                if (blank_at < 0)
                    $fatal(1, "%0t ns: BLANK never fell at phase step %0d", $time, step);
                if (blank_at - bias_ok_at < 6.0 * period || blank_at - bias_ok_at > 7.0 * period)
                    $fatal(1, "BLANK fell %0.1f ns after BIAS_OK at phase step %0d, outside 6 to 7 periods",
                           blank_at - bias_ok_at, step);
                checks = checks + 1;
                $display("  step %0d: first edge %0.1f ns after BIAS_OK, BLANK fell %0.1f ns after it (%0.3f periods)",
                         step, phase, blank_at - bias_ok_at, (blank_at - bias_ok_at) / period);
            end
        end

        // Saturation at 7: many more edges, and BLANK stays low with the count at 7
        $display("saturation");
        for (edges = 0; edges < 20; edges = edges + 1) begin
            clock(2000.0 / 3.0);
            check_outputs(0, 0, 0, "saturated");
            if (dut.count !== 3'd7)
                $fatal(1, "%0t ns: count %0d after saturation, not 7", $time, dut.count);
        end

        // A clear while CK is high: PD rises and falls inside one high phase, and the edge after counts as one
        $display("clear while CK is high");
        CK = 1;
        #20 PD = 1;
        check_outputs(0, 0, 1, "clear with CK high");
        #20 PD = 0;
        check_outputs(0, 0, 1, "released with CK high");
        if (dut.count !== 3'd0)
            $fatal(1, "%0t ns: count %0d after a clear with CK high, not 0", $time, dut.count);
        #58 CK = 0;
        #(2000.0 / 3.0 - 100);
        for (edges = 1; edges <= 7; edges = edges + 1) begin
            clock(2000.0 / 3.0);
            if (dut.count !== edges)
                $fatal(1, "%0t ns: count %0d after %0d edges, not %0d", $time, dut.count, edges, edges);
            check_outputs(0, 0, edges != 7, "counting after the clear");
        end

        // BIAS_OK low clears as PD does
        $display("BIAS_OK low");
        BIAS_OK = 0;
        check_outputs(0, 0, 1, "BIAS_OK low");
        clock(2000.0 / 3.0);
        if (dut.count !== 3'd0)
            $fatal(1, "%0t ns: count %0d with BIAS_OK low, not 0", $time, dut.count);
        BIAS_OK = 1;

        // CK stopped: BLANK stays high however long it waits
        $display("CK stopped");
        PD = 1;
        #100 PD = 0;
        #100000;
        check_outputs(0, 0, 1, "CK stopped");
        clock(2000.0 / 3.0);
        check_outputs(0, 0, 1, "one edge after CK stopped");

        // Comparator outputs with the counter saturated
        for (edges = 0; edges < 7; edges = edges + 1)
            clock(2000.0 / 3.0);
        C_A = 1;
        check_outputs(1, 0, 0, "C_A high");
        C_A = 0; C_B = 1;
        check_outputs(0, 1, 0, "C_B high");
        PD = 1;
        check_outputs(0, 0, 1, "C_B high in power-down");

        $display("%0d passed, 0 failed", checks);
        $finish;
    end

endmodule

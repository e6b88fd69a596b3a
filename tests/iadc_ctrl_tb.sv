`timescale 1ns/1ps

module iadc_ctrl_tb;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic dh = 1'b0;
    logic dl = 1'b0;
    logic rst_next;
    logic hold_next;
    logic step2_next;
    logic pre_next;
    logic signed [17:0] code;
    logic ready;

    iadc_ctrl dut (.*);

    always #500 clk = ~clk;

    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    int invalid_pairs = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // ideal loop, stepped by the mode of each clock
    real u = 0.0;
    real w1 = 0.0;
    real w2 = 0.0;
    real x = 0.0;
    int step1_count = 0;
    int model_s1 = 0;
    int model_s2 = 0;
    int model_code = 0;
    bit inject_invalid = 1'b0;
    int unsigned seed = 32'd12345;

    function automatic int quantize(input real y);
        if (y > 0.5)
            return 1;
        else if (y < -0.5)
            return -1;
        else
            return 0;
    endfunction

    task automatic drive(input int decision);
        dh = decision > 0;
        dl = decision < 0;
    endtask

    // a decision the controller must ignore
    task automatic drive_garbage();
        int r;
        r = $urandom(seed) % 4;
        seed = seed + 1;
        dh = r[0];
        dl = r[1];
    endtask

    // clock numbering since the last release of pd: edge 0 is the first rising clk after it
    int edge_index = -1;
    logic [3:0] mode;

    always @(posedge clk) begin
        mode = {rst_next, hold_next, step2_next, pre_next};
        if (pd)
            edge_index = -1;
        else
            edge_index = edge_index + 1;
    end

    // expected mode of the clock starting at edge e: {rst, hold, step2, pre}
    function automatic logic [3:0] expected_mode(input int e);
        int index;
        if (e < 3)
            return 4'b0001;
        index = (e - 3) % 98;
        if (index == 0)
            return 4'b1000;
        else if (index <= 64)
            return 4'b0000;
        else if (index == 65)
            return 4'b0100;
        else
            return 4'b0110;
    endfunction

    // mode sequence, clock by clock
    always @(posedge clk) begin
        #1;
        if (pd)
            check(mode == 4'b0001, $sformatf("mode %b in power-down", mode));
        else if (edge_index >= 0)
            check(mode == expected_mode(edge_index),
                  $sformatf("mode %b at clock %0d after release, expected %b",
                            mode, edge_index, expected_mode(edge_index)));
    end

    // ready rises with the first code, 101 clocks after release
    always @(posedge clk) begin
        #1;
        if (!pd && edge_index >= 0)
            check(ready == (edge_index >= 101),
                  $sformatf("ready %b at clock %0d after release", ready, edge_index));
    end

    // loop model: the comparator decides at the end of phi1
    always @(negedge clk) begin
        int d;
        real y;
        #10;
        case (mode)
            4'b1000: begin
                w1 = 0.0;
                w2 = 0.0;
                step1_count = 0;
                model_s1 = 0;
                model_s2 = 0;
                drive_garbage();
            end
            4'b0000: begin
                y = u + 2.0 * w1 + w2;
                d = quantize(y);
                w2 = w2 + w1;
                w1 = w1 + u - d;
                step1_count++;
                if (step1_count <= 63)
                    model_s1 += (64 - step1_count) * d;
                drive(d);
            end
            4'b0100: begin
                x = w2;
                w1 = 0.0;
                drive_garbage();
            end
            4'b0110: begin
                y = x + w1;
                d = quantize(y);
                w1 = w1 + x - d;
                model_s2 += d;
                drive(d);
                if (inject_invalid && d == 0) begin
                    dh = 1'b1;
                    dl = 1'b1;
                end
                if (edge_index >= 0 && (edge_index - 3) % 98 == 97)
                    model_code = 32 * model_s1 + model_s2;
            end
            default: drive_garbage();
        endcase
    end

    // every pair the controller samples with both comparators high is reported
    always @(posedge clk) begin
        if (!pd && dh && dl && mode != 4'b0001 && mode != 4'b1000 && mode != 4'b0100) begin
            invalid_pairs++;
        end
    end

    // The reduction catches x and z in any bit; this Icarus build misreads $isunknown of a concatenation.
    function automatic bit outputs_unknown();
        return (^{rst_next, hold_next, step2_next, pre_next, code, ready}) === 1'bx;
    endfunction

    // no unknown output once pd has been seen
    always @(posedge clk or negedge clk) begin
        #2;
        if ($time > 2 && outputs_unknown())
            reset_unknowns++;
    end

    // outputs stay put while pd is high
    time pd_rise = 0;
    always @(posedge pd) pd_rise = $time;
    always @(rst_next or hold_next or step2_next or pre_next or code or ready) begin
        if (pd && $time > pd_rise + 1)
            check(1'b0, "output moved in power-down");
    end

    task automatic power_down();
        pd = 1'b1;
        #1;
        check({rst_next, hold_next, step2_next, pre_next} == 4'b0001 && code == 0 && !ready,
              "outputs at power-down");
        if (outputs_unknown())
            reset_unknowns++;
    endtask

    // release pd at an offset into a clock and wait for the edge that starts clock e
    task automatic wake_up(input int offset_ns);
        @(posedge clk);
        #(offset_ns);
        pd = 1'b0;
    endtask

    task automatic wait_clock(input int e);
        while (edge_index < e)
            @(posedge clk);
        #2;
    endtask

    task automatic convert(input real volts, input int offset_ns, input int conversions,
                           input int expected);
        int ideal;
        u = volts / 1.8;
        wake_up(offset_ns);
        for (int n = 1; n <= conversions; n++) begin
            wait_clock(3 + 98 * n);
            ideal = $rtoi(64512.0 * volts / 1.8 + (volts >= 0 ? 0.5 : -0.5));
            $display("U = %8.5f V conversion %0d: code %0d, model %0d, ideal %0d, listed %0d",
                     volts, n, code, model_code, ideal, expected);
            check(ready, "ready after a conversion");
            check(code == model_code, "code equals the model's sums");
            check(code - ideal <= 1 && ideal - code <= 1, "code within 1 of 64512 U / 1.8");
            check(code == expected, "code equals the listed value");
        end
        power_down();
        repeat (3) @(posedge clk);
    endtask

    // pd rises before the first clk, so every output must be known from its edge on
    initial begin
        #1;
        pd = 1'b1;
        #1;
        check({rst_next, hold_next, step2_next, pre_next} == 4'b0001, "modes at start in power-down");
        if (outputs_unknown())
            reset_unknowns++;
        repeat (3) @(posedge clk);

        convert(-0.6, 120, 1, -21504);
        convert(0.0, 700, 1, 0);
        convert(0.3, 499, 2, 10752);
        convert(0.6, 501, 1, 21504);
        convert(0.00036, 0, 1, 13);
        convert(0.8, 999, 2, 28672);

        // power-down in the middle of a conversion, then a whole one
        u = 0.6 / 1.8;
        wake_up(300);
        wait_clock(40);
        #200;
        power_down();
        repeat (5) @(posedge clk);
        convert(0.6, 250, 1, 21504);

        // both comparators high counts as zero
        inject_invalid = 1'b1;
        convert(0.00036, 300, 1, 13);
        inject_invalid = 1'b0;
        check(invalid_pairs > 0, "invalid decisions were injected");
        $display("invalid_pairs = %0d (injected into step 2, read as 0)", invalid_pairs);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "controller bench failed");
        $finish;
    end

endmodule

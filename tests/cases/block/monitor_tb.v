`timescale 1ns / 1fs

module monitor_tb;
    // ends a run whose ring has stopped, as the whole run takes under 2.5 us at ss
    localparam real TIME_LIMIT_NS = 50000.0;

    // rst_b is held low this many rising edges of each ring
    localparam HOLD_RISES = 6;

    // after a release, enough ring periods for the first mon_out edge and three more periods
    localparam MEASURE_RISES = 16 + 3 * 32 + 8;

    reg en = 1'b0;
    reg [0:0] sel = 1'b0;
    reg rst_b = 1'b0;
    wire mon_out;

    udm_monitor dut (.en(en), .sel(sel), .rst_b(rst_b), .mon_out(mon_out));

    reg [8 * 1024 - 1:0] sdf_path;
    reg [8 * 1024 - 1:0] out_path;
    integer out = 0;
    integer file;

    // the ring that keys the stimulus, 0 for the inverter ring and 1 for the NAND2 ring
    reg keyed = 1'b0;
    wire ring = keyed ? dut.nand2_ring_30 : dut.inv_ring_30;
    real period;

    `define WATCH(name, signal) always @(signal) if (out != 0) $fdisplay(out, "edge %0t %s %b", $realtime, name, signal);
    `define LEVEL(name, signal) $fdisplay(out, "level %0t %s %b", $realtime, name, signal);

    `WATCH("en", en)
    `WATCH("sel", sel[0])
    `WATCH("rst_b", rst_b)
    `WATCH("mon_out", mon_out)
    `WATCH("inv_ring_30", dut.inv_ring_30)
    `WATCH("nand2_ring_30", dut.nand2_ring_30)

    `WATCH("inv_div_stage_1.CLK", dut.inv_div_stage_1.CLK)
    `WATCH("inv_div_stage_2.CLK", dut.inv_div_stage_2.CLK)
    `WATCH("inv_div_stage_3.CLK", dut.inv_div_stage_3.CLK)
    `WATCH("inv_div_stage_4.CLK", dut.inv_div_stage_4.CLK)
    `WATCH("inv_div_stage_5.CLK", dut.inv_div_stage_5.CLK)
    `WATCH("inv_div_stage_1.CLR_B", dut.inv_div_stage_1.CLR_B)
    `WATCH("inv_div_stage_2.CLR_B", dut.inv_div_stage_2.CLR_B)
    `WATCH("inv_div_stage_3.CLR_B", dut.inv_div_stage_3.CLR_B)
    `WATCH("inv_div_stage_4.CLR_B", dut.inv_div_stage_4.CLR_B)
    `WATCH("inv_div_stage_5.CLR_B", dut.inv_div_stage_5.CLR_B)
    `WATCH("inv_div1", dut.inv_div1)
    `WATCH("inv_div2", dut.inv_div2)
    `WATCH("inv_div3", dut.inv_div3)
    `WATCH("inv_div4", dut.inv_div4)
    `WATCH("inv_div5", dut.inv_div5)

    `WATCH("nand2_div_stage_1.CLK", dut.nand2_div_stage_1.CLK)
    `WATCH("nand2_div_stage_2.CLK", dut.nand2_div_stage_2.CLK)
    `WATCH("nand2_div_stage_3.CLK", dut.nand2_div_stage_3.CLK)
    `WATCH("nand2_div_stage_4.CLK", dut.nand2_div_stage_4.CLK)
    `WATCH("nand2_div_stage_5.CLK", dut.nand2_div_stage_5.CLK)
    `WATCH("nand2_div_stage_1.CLR_B", dut.nand2_div_stage_1.CLR_B)
    `WATCH("nand2_div_stage_2.CLR_B", dut.nand2_div_stage_2.CLR_B)
    `WATCH("nand2_div_stage_3.CLR_B", dut.nand2_div_stage_3.CLR_B)
    `WATCH("nand2_div_stage_4.CLR_B", dut.nand2_div_stage_4.CLR_B)
    `WATCH("nand2_div_stage_5.CLR_B", dut.nand2_div_stage_5.CLR_B)
    `WATCH("nand2_div1", dut.nand2_div1)
    `WATCH("nand2_div2", dut.nand2_div2)
    `WATCH("nand2_div3", dut.nand2_div3)
    `WATCH("nand2_div4", dut.nand2_div4)
    `WATCH("nand2_div5", dut.nand2_div5)

    task levels;
        begin
            `LEVEL("en", en)
            `LEVEL("sel", sel[0])
            `LEVEL("rst_b", rst_b)
            `LEVEL("mon_out", mon_out)
            `LEVEL("inv_ring_30", dut.inv_ring_30)
            `LEVEL("nand2_ring_30", dut.nand2_ring_30)
            `LEVEL("inv_div_stage_1.CLK", dut.inv_div_stage_1.CLK)
            `LEVEL("inv_div_stage_2.CLK", dut.inv_div_stage_2.CLK)
            `LEVEL("inv_div_stage_3.CLK", dut.inv_div_stage_3.CLK)
            `LEVEL("inv_div_stage_4.CLK", dut.inv_div_stage_4.CLK)
            `LEVEL("inv_div_stage_5.CLK", dut.inv_div_stage_5.CLK)
            `LEVEL("inv_div_stage_1.CLR_B", dut.inv_div_stage_1.CLR_B)
            `LEVEL("inv_div_stage_2.CLR_B", dut.inv_div_stage_2.CLR_B)
            `LEVEL("inv_div_stage_3.CLR_B", dut.inv_div_stage_3.CLR_B)
            `LEVEL("inv_div_stage_4.CLR_B", dut.inv_div_stage_4.CLR_B)
            `LEVEL("inv_div_stage_5.CLR_B", dut.inv_div_stage_5.CLR_B)
            `LEVEL("inv_div1", dut.inv_div1)
            `LEVEL("inv_div2", dut.inv_div2)
            `LEVEL("inv_div3", dut.inv_div3)
            `LEVEL("inv_div4", dut.inv_div4)
            `LEVEL("inv_div5", dut.inv_div5)
            `LEVEL("nand2_div_stage_1.CLK", dut.nand2_div_stage_1.CLK)
            `LEVEL("nand2_div_stage_2.CLK", dut.nand2_div_stage_2.CLK)
            `LEVEL("nand2_div_stage_3.CLK", dut.nand2_div_stage_3.CLK)
            `LEVEL("nand2_div_stage_4.CLK", dut.nand2_div_stage_4.CLK)
            `LEVEL("nand2_div_stage_5.CLK", dut.nand2_div_stage_5.CLK)
            `LEVEL("nand2_div_stage_1.CLR_B", dut.nand2_div_stage_1.CLR_B)
            `LEVEL("nand2_div_stage_2.CLR_B", dut.nand2_div_stage_2.CLR_B)
            `LEVEL("nand2_div_stage_3.CLR_B", dut.nand2_div_stage_3.CLR_B)
            `LEVEL("nand2_div_stage_4.CLR_B", dut.nand2_div_stage_4.CLR_B)
            `LEVEL("nand2_div_stage_5.CLR_B", dut.nand2_div_stage_5.CLR_B)
            `LEVEL("nand2_div1", dut.nand2_div1)
            `LEVEL("nand2_div2", dut.nand2_div2)
            `LEVEL("nand2_div3", dut.nand2_div3)
            `LEVEL("nand2_div4", dut.nand2_div4)
            `LEVEL("nand2_div5", dut.nand2_div5)
        end
    endtask

    task measure_period;
        real start;
        begin
            @(posedge ring);
            start = $realtime;
            @(posedge ring);
            period = $realtime - start;
        end
    endtask

    task hold_reset;
        begin
            repeat (HOLD_RISES) @(posedge dut.inv_ring_30);
            repeat (HOLD_RISES) @(posedge dut.nand2_ring_30);
        end
    endtask

    // a release a quarter period ahead of a rising edge, so the first edge is counted
    task release_reset;
        begin
            measure_period;
            @(negedge ring);
            #(period / 4.0);
            rst_b = 1'b1;
        end
    endtask

    // counts rising edges from a release, then clears with the keyed ring high or low, and the
    // counts 21, 31 and 10 put every stage's clock high at one clear and low at another
    task clear_at(input integer count, input high);
        begin
            repeat (count) @(posedge ring);
            // with the ring high, the clear comes once stage 1 has toggled and well before the ring falls
            if (high) begin
                #(0.35 * period);
            end else begin
                @(negedge ring);
                #(period / 4.0);
            end
            $fdisplay(out, "mark %0t clear %0d %0d %0d", $realtime, keyed, count, high);
            rst_b = 1'b0;
            hold_reset;
            release_reset;
        end
    endtask

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_path)) begin
            $display("monitor_tb: no +sdf=path");
            $finish;
        end
        if (!$value$plusargs("out=%s", out_path)) begin
            $display("monitor_tb: no +out=path");
            $finish;
        end
        out = $fopen(out_path, "w");
        if (out == 0) begin
            $display("monitor_tb: cannot write %0s", out_path);
            $finish;
        end
        $timeformat(-15, 0, "", 0);

        // Icarus scales INTERCONNECT delays by the time unit of the scope that calls
        // $sdf_annotate, so this scope keeps the SDF's unit of 1 ns
        $sdf_annotate(sdf_path, dut);

        #5;
        levels;
        #5 en = 1'b1;
        hold_reset;
        $fdisplay(out, "mark %0t held", $realtime);

        keyed = 1'b0;
        sel = 1'b0;
        release_reset;
        $fdisplay(out, "mark %0t measure 0", $realtime);
        repeat (MEASURE_RISES) @(posedge ring);

        rst_b = 1'b0;
        hold_reset;
        keyed = 1'b1;
        sel = 1'b1;
        hold_reset;
        release_reset;
        $fdisplay(out, "mark %0t measure 1", $realtime);
        repeat (MEASURE_RISES) @(posedge ring);

        rst_b = 1'b0;
        hold_reset;
        keyed = 1'b0;
        release_reset;
        clear_at(21, 1'b1);
        clear_at(31, 1'b0);
        clear_at(10, 1'b0);

        keyed = 1'b1;
        clear_at(21, 1'b1);
        clear_at(31, 1'b0);
        clear_at(10, 1'b0);

        repeat (4) @(posedge ring);
        $fdisplay(out, "end %0t", $realtime);
        file = out;
        out = 0;
        $fclose(file);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("monitor_tb: stopped at the time limit of %0.0f ns", TIME_LIMIT_NS);
        $finish;
    end
endmodule

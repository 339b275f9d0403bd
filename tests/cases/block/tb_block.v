// Block netlist against the register file model

`timescale 1ns/1ps
`default_nettype none

module tb_block;

    reg        clk = 1'b1;
    reg        we = 1'b0;
    reg  [1:0] wa = 2'd0;
    reg  [3:0] wd = 4'd0;
    reg  [1:0] ra = 2'd0;
    wire [3:0] rd_block;
    wire [3:0] rd_model;

    kuslice_block block (.CLK(clk), .WE(we), .WA(wa), .WD(wd), .RA(ra), .RD(rd_block));
    rf4x4_model model (.CLK(clk), .WE(we), .WA(wa), .WD(wd), .RA(ra), .RD(rd_model));

    string  path;
    string  line;
    string  extra;
    integer file;
    integer line_number = 0;
    integer cycle = 0;
    integer compares = 0;
    integer mismatches = 0;
    integer fields;
    integer we_field, wa_field, wd_field, ra_field;
    reg [3:0] written = 4'b0000;

    task automatic compare(input string point);
        compares = compares + 1;
        if ($isunknown(rd_block) || rd_block !== rd_model) begin
            mismatches = mismatches + 1;
            $display("MISMATCH cycle %0d %s RA %0d: block %b model %b", cycle, point, ra, rd_block, rd_model);
        end
    endtask

    task automatic refuse(input string message);
        $display("error: %s:%0d: %s", path, line_number, message);
        $display("FAIL vector file refused after %0d compares", compares);
        $fatal(1, "vector file refused");
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            path = "(none)";
            refuse("no +vectors=FILE given");
        end
        file = $fopen(path, "r");
        if (file == 0)
            refuse("cannot open the vector file");
        $display("reading vectors from %s", path);

        // Hold CLK high for 5 ns before the first falling edge. The latch models wait on @*, so a
        // GATE edge at time 0 can arrive before they wait and leave a bit unknown.
        #5;

        while ($fgets(line, file) > 0) begin
            line_number = line_number + 1;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);

            // Skip comments and blank lines
            if (line[0] == "#" || $sscanf(line, "%s", extra) != 1)
                continue;

            // Read WE WA WD RA
            fields = $sscanf(line, "%h %h %h %h %s", we_field, wa_field, wd_field, ra_field, extra);
            if (fields != 4 || $isunknown({we_field, wa_field, wd_field, ra_field}))
                refuse($sformatf("cannot read %s", line));
            if (we_field > 1 || wa_field > 3 || wd_field > 15 || ra_field > 3)
                refuse($sformatf("value out of range in %s", line));

            // Drop CLK, then drive inputs 1 ns into the low phase
            clk = 1'b0;
            #1;
            we = we_field[0];
            wa = wa_field[1:0];
            wd = wd_field[3:0];
            ra = ra_field[1:0];

            // Compare late in the low phase, once the word holds data
            #3;
            if (written[ra])
                compare("before edge");

            // Rising edge, then the write-through
            #1 clk = 1'b1;
            if (we)
                written[wa] = 1'b1;
            #2;
            if (!written[ra])
                refuse($sformatf("RA %0d reads a word that no earlier cycle wrote", ra));
            compare("after edge");

            // Invert WE, WA and WD while CLK is high, where the data-in latches and the
            // clock gates must hold, and restore them before the falling edge
            we = ~we;
            wa = ~wa;
            wd = ~wd;
            #2;
            compare("late high");
            we = we_field[0];
            wa = wa_field[1:0];
            wd = wd_field[3:0];

            #1;
            cycle = cycle + 1;
            if (cycle % 50 == 0)
                $display("cycle %0d: %0d compares, %0d mismatches", cycle, compares, mismatches);
        end
        $fclose(file);

        if (cycle == 0)
            refuse("no vectors");
        if (mismatches == 0) begin
            $display("PASS %0d compares in %0d cycles", compares, cycle);
            $finish;
        end
        $display("FAIL %0d mismatches in %0d compares over %0d cycles", mismatches, compares, cycle);
        $fatal(1, "comparison failed");
    end

endmodule

`default_nettype wire

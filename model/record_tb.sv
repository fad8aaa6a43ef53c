// Plays a head record from a file through the channel model and logs the comparator edges.

`timescale 1ns / 1ps

module record_tb;

    localparam int MaxSamples = 400000;

    real  head_emf = 0.0;
    real  preamp_out;
    logic decision;

    channel_model model (
        .head_emf(head_emf),
        .preamp_out(preamp_out),
        .decision(decision)
    );

    // RECORD

    real   sample_s [MaxSamples];
    real   sample_v [MaxSamples];
    int    count = 0;
    real   scale = 1.0;
    string record_file;
    string edge_file;
    int    record;
    int    edges;
    int    fields;
    real   t;
    real   v;

    initial begin
        if (!$value$plusargs("record=%s", record_file)) $fatal(1, "no +record=FILE");
        if (!$value$plusargs("edges=%s", edge_file)) $fatal(1, "no +edges=FILE");
        void'($value$plusargs("scale=%g", scale));

        record = $fopen(record_file, "r");
        if (record == 0) $fatal(1, "cannot read %s", record_file);
        while (!$feof(record)) begin
            fields = $fscanf(record, "%g %g\n", t, v);
            if (fields == 2) begin
                if (count == MaxSamples) $fatal(1, "record longer than %0d samples", MaxSamples);
                sample_s[count] = t;
                sample_v[count] = v;
                count++;
            end else if (fields != -1) begin
                $fatal(1, "unreadable line %0d of %s", count + 1, record_file);
            end
        end
        $fclose(record);
        if (count < 2) $fatal(1, "record %s holds fewer than two samples", record_file);

        edges = $fopen(edge_file, "w");
        if (edges == 0) $fatal(1, "cannot write %s", edge_file);
    end

    // PLAYBACK
    // The EMF is updated half a model step after the model, so neither samples the other mid-update.

    int index = 0;
    real now_s;

    initial begin
        #1;
        #(model.step_ns / 2.0);
        forever begin
            now_s = $realtime * 1.0e-9;
            while (index < count - 2 && sample_s[index + 1] <= now_s) index++;
            if (now_s >= sample_s[count - 1]) begin
                $fclose(edges);
                $finish;
            end
            head_emf = scale * (sample_v[index] + (sample_v[index + 1] - sample_v[index])
                       * (now_s - sample_s[index]) / (sample_s[index + 1] - sample_s[index]));
            #(model.step_ns);
        end
    end

    always @(decision) begin
        if (edges != 0 && $realtime > 0) $fdisplay(edges, "%0.3f %0d", model.edge_ns, decision);
    end

endmodule

`timescale 1ps / 1fs

// Reads one corner's model parameters at time 0 from the file named by +parameters=PATH, which
// measure/model.py writes from the parameter JSON: a line "name value" per number, lists as
// name[index], in the order below. A missing file, a wrong name or an unreadable value stops the run.

module model_parameters (
    output real vdd,
    output real cell_current_ua [64],
    output real termination_ohm,
    output real output_capacitance_ff,
    output real phase_rise_ps [4],
    output real phase_fall_ps [4],
    output real on_delay_ps,
    output real off_delay_ps,
    output real edge_ps,
    output real glitch_fc,
    output real feedthrough_rise_fc,
    output real feedthrough_fall_fc,
    output real clock_start_ns,
    output real bias_start_fraction,
    output real bias_tau_ns
);

    int    file;
    string path;

    task automatic read_value(input string expected, output real value);
        string name;
        real   number;
        int    count;
        count = $fscanf(file, "%s %f\n", name, number);
        if (count != 2 || name != expected)
            $fatal(1, "%s: expected %s, found %0d fields named %s", path, expected, count, name);
        value = number;
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "no +parameters=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        read_value("vdd", vdd);
        for (int index = 0; index < 64; index++)
            read_value($sformatf("cell_current_ua[%0d]", index), cell_current_ua[index]);
        read_value("termination_ohm", termination_ohm);
        read_value("output_capacitance_ff", output_capacitance_ff);
        for (int phase = 0; phase < 4; phase++)
            read_value($sformatf("phase_rise_ps[%0d]", phase), phase_rise_ps[phase]);
        for (int phase = 0; phase < 4; phase++)
            read_value($sformatf("phase_fall_ps[%0d]", phase), phase_fall_ps[phase]);
        read_value("on_delay_ps", on_delay_ps);
        read_value("off_delay_ps", off_delay_ps);
        read_value("edge_ps", edge_ps);
        read_value("glitch_fc", glitch_fc);
        read_value("feedthrough_rise_fc", feedthrough_rise_fc);
        read_value("feedthrough_fall_fc", feedthrough_fall_fc);
        read_value("clock_start_ns", clock_start_ns);
        read_value("bias_start_fraction", bias_start_fraction);
        read_value("bias_tau_ns", bias_tau_ns);
        $fclose(file);
    end

endmodule

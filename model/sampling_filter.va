`include "disciplines.vams"

module sampling_filter(vp, master, vctrl, vmid, vss, master_on, slave_on, preset_on);
    inout vp, master, vctrl, vmid, vss, master_on, slave_on, preset_on;
    electrical vp, master, vctrl, vmid, vss, master_on, slave_on, preset_on;

    parameter real cp = 2.5e-12 from (0:inf);
    parameter real cm = 0.83e-12 from (0:inf);
    parameter real cs = 0.28e-12 from (0:inf);
    parameter real ron = 300 from (0:inf);
    parameter real goff = 1e-12 from [0:inf);   // also sets the operating point of the floating nodes

    real master_g, slave_g, preset_g;

    analog begin
        master_g = goff + min(max(V(master_on, vss), 0.0), 1.0) / ron;
        slave_g = goff + min(max(V(slave_on, vss), 0.0), 1.0) / ron;
        preset_g = goff + min(max(V(preset_on, vss), 0.0), 1.0) / ron;

        // capacitors
        I(vp, vss) <+ cp * ddt(V(vp, vss));
        I(master, vss) <+ cm * ddt(V(master, vss));
        I(vctrl, vss) <+ cs * ddt(V(vctrl, vss));

        // transmission gates
        I(vp, master) <+ master_g * V(vp, master);
        I(vp, vmid) <+ (slave_g + preset_g) * V(vp, vmid);
        I(master, vctrl) <+ slave_g * V(master, vctrl);
        I(master, vmid) <+ preset_g * V(master, vmid);
        I(vctrl, vmid) <+ preset_g * V(vctrl, vmid);
    end
endmodule

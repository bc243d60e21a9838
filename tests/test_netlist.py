from kealdosizer import netlist, sizes


def test_power_stage_netlist():
    stage = sizes.plan_power_stage({"m1_length_um": 0.35, "m1_width_um": 640.0, "cc_farad": 20e-12})
    lines = netlist.power_stage(stage, source="hand").splitlines()
    assert lines[0].startswith("* power_stage: written by kealdosizer.netlist")
    assert lines[1] == ".subckt power_stage VIN VOUT G VSS"
    assert "XM1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 m=64" in lines
    assert "XCC G VOUT sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=16" in lines
    assert lines[-1] == ".ends power_stage"

* foghorn-drive in its package: bond wires from the board to the macro's
* pins, with the ground wires coupled and the grounds joined through the
* substrate; rfout's bond wire stays in the bench load

.subckt package rfin_board rfin vpa_board vpa vdd_board vdd vdd_drv vss vss_pa vss_drv
+ lpa=0.2n ldrv=0.5n lvss=0.5n lsupply=1n lin=1n coupling=0.2 rsub=300 qwire=30 qin=10
+ omega=15.331e9

* each wire's series resistance gives it its quality factor at 2.44 GHz

* grounds; vss_pa counts the on-chip route from the array to its pads.
* ngspice reports a coupled inductor of 0 H as an inductive system that is
* not positive definite, so lpa = 0 is simulated as the wire's limit
* (1e-18 H and no mutual term). Every other lpa is used as given.
.param lpa_nonzero = {lpa == 0 ? 1e-18 : lpa}
lpa vss_pa pa_wire {lpa_nonzero}
rpa pa_wire 0 {omega * lpa_nonzero / qwire}
ldrv vss_drv drv_wire {ldrv}
rdrv drv_wire 0 {omega * ldrv / qwire}
lvss vss vss_wire {lvss}
rvss vss_wire 0 {omega * lvss / qwire}

* vss_pa and vss_drv sit on adjacent pads
kground lpa ldrv {lpa == 0 ? 0 : coupling}

* substrate between the tap rings
rsub_pa_drv vss_pa vss_drv {rsub}
rsub_pa_vss vss_pa vss {rsub}
rsub_drv_vss vss_drv vss {rsub}

* supplies
lvpa vpa_board vpa_wire {lsupply}
rvpa vpa_wire vpa {omega * lsupply / qwire}
lvdd vdd_board vdd_wire {lsupply}
rvdd vdd_wire vdd {omega * lsupply / qwire}
lvdd_drv vdd_board vdd_drv_wire {lsupply}
rvdd_drv vdd_drv_wire vdd_drv {omega * lsupply / qwire}

* input, on the side opposite rfout
lin rfin_board rfin_wire {lin}
rin rfin_wire rfin {omega * lin / qin}
.ends package

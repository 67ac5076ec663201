foghorn-drive envelope model at the drive points of the sweep
.model envelope foghorn_drive gain=@gain vsat=@vsat smooth=@smooth phase_alpha=@phase_alpha phase_beta=@phase_beta

* one model instance for each drive point, input phase zero
@instances

.control
pre_osdi @osdi
op
@readout
echo "end of model law"
.endc
.end

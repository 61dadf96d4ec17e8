Quelor lane, lane, tt
.control
tran 1.0e-11 1.4000e-08
.endc
.end

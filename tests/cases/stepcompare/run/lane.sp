Quelor lane, lane, tt
.control
tran 2.0e-11 1.4000e-08
.endc
.end

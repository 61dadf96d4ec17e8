Quelor lane, lane, tt
.control
tran 5.0e-12 1.4000e-08
.endc
.end

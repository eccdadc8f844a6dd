SOAVE-STIM deck that includes no generator

.include generator.inc

.control
tran 20n 1u
.endc
.end

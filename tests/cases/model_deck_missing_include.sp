SOAVE-STIM deck whose include is not there

.include no_such_file.inc

.control
op
.endc
.end

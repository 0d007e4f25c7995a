Transient that marks the run folder if it is reached

vmark mark 0 1
rmark mark 0 1k

.control
op
shell touch transient_reached.txt
.endc
.end

* timing.sp  Switch gate lines of one cell of each word for the model

* ==============================================================================
* Include
* ==============================================================================
.include ../common/cell_timing.sp

* ==============================================================================
* Control
* ==============================================================================
.control
set num_threads=1
set numdgt=12
save ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
tran 5p 85n 0 10p
wrdata timing.txt ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
rusage all
.endc

.end

channel record for the model's edge times, from the settled operating point

* STARTING POINT
* record_nodesets.sp guesses every channel node at the voltage that record_op.sp found, so KLU's
* Newton iteration starts at the solution.

* From the operating point, SPARSE took 0.14 s a time step to factor this circuit at ss_cold and
* KLU a twentieth of that, with the same time points. The decks that start with uic gain nothing
* from KLU, and some operating points fail with it, so only this deck takes it.
.option klu
.tran 0.1u {t_end} 0 0.2u

.control
set num_threads=1
save xchan.cmp xchan.out xchan.vref xchan.start xchan.acq vdda
run
if v(xchan.start)[0] > 0.5*v(vdda)[0] | v(xchan.acq)[0] > 0.5*v(vdda)[0]
  echo "error: the operating point has not settled the bias"
  quit 1
end
let cmp = v(xchan.cmp)
let out_vref = v(xchan.out) - v(xchan.vref)
let half = v(vdda) / 2
set wr_singlescale
set wr_vecnames
wrdata record_tran.txt cmp out_vref half
.endc

.end

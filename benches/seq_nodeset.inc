* ------------------------------------------------------------------------
* seq_nodeset.inc  starting values for the sequencer's registers at DC
* ------------------------------------------------------------------------
* The registers' latches are bistable at DC, and some mismatch samples at slow -40 C
* find no operating point unless the register outputs start low. The selects (g80 and
* test_select) are left to the bench, which starts them at the levels that their pins hold.
.nodeset v(ready)=0 v(xdut.xseq.gain_sync_0)=0 v(xdut.xseq.gain_sync_1)=0
.nodeset v(xdut.xseq.test_sync_0)=0 v(xdut.xseq.test_sync_1)=0
.nodeset v(xdut.xseq.count_0)=0 v(xdut.xseq.count_1)=0 v(xdut.xseq.count_2)=0
.nodeset v(xdut.xseq.count_3)=0 v(xdut.xseq.count_4)=0 v(xdut.xseq.count_5)=0

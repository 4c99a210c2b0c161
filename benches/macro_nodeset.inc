* ------------------------------------------------------------------------
* macro_nodeset.inc  sequencer registers at DC, macro extracted flat
* ------------------------------------------------------------------------
* The same starting values as seq_nodeset.inc, under the flat names that the
* macro's extraction gives the sequencer's nets (xseq_<net>).
.nodeset v(ready)=0 v(xdut.xseq_gain_sync_0)=0 v(xdut.xseq_gain_sync_1)=0
.nodeset v(xdut.xseq_test_sync_0)=0 v(xdut.xseq_test_sync_1)=0
.nodeset v(xdut.xseq_count_0)=0 v(xdut.xseq_count_1)=0 v(xdut.xseq_count_2)=0
.nodeset v(xdut.xseq_count_3)=0 v(xdut.xseq_count_4)=0 v(xdut.xseq_count_5)=0

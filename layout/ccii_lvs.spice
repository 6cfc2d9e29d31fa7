* The res_xhigh_po bodies are drawn at their nominal length. The corners scale the
* simulated length by xhigh_tcf, so the comparison with the layout reads it as 1.
.param xhigh_tcf=1

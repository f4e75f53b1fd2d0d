* sibvref start-up guess for the op

* Start the op with the start-up released. Where gmin and source stepping fail, the transient
* fallback can otherwise stop while the start-up and the amplifier still pull against each other.
.nodeset v(xdut.xopen.xstartup.det)=0

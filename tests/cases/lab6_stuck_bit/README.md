A student error for the lab 6 grader: bit 2 of the SAR register is always cleared (the
comparator decision for bit 2 is ignored). The Icarus bench must fail, so every transistor-level
check is skipped. The test copies the reference cell netlists beside this sar4.v.

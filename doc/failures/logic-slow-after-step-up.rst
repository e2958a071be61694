False loss of reference after a step to a higher band
=====================================================

A cold start at tt and N.f 25.0 in the logic bench raised ``ref_lost`` during the band
search with the reference running, and the IP waited in holdover on band 12. Band 8 over
25 ran at 26.9 ns, so the logic used the one-period window. The search then stepped to
band 12 (24.2 ns), and the comparison at the end of that first short period still took the
clock as slow, because ``rate_valid`` is cleared only at that same edge. The period held
no falling reference edge, since the edges lay 0.7 ns before its start and 0.1 ns after
its end.

A faster setting now drops ``slow`` combinationally, so the edge that ends the first period
on a higher band, a new preset or the pump already compares over two periods. The case
showed only at the reference phase of one start, and the behavioural control check had
not hit it.

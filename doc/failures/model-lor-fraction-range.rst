Holdover fractions left the specified range
===========================================

The holdover case first ran nine fractions at -64 to +64 codes about the chosen one. At tt
the chosen N.f was 20.0, so the worst drift was read at N.f 19.99902, outside the
specified 20 to 25 (model bench through ``signoff sim``).

The nine codes are now moved as a group so that all of them lie inside N.f 20 to 25, with
a test at both ends of the range.

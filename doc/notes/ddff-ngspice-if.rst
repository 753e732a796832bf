Conditions with functions in ngspice control scripts
====================================================

In the ddff_tr bench a condition such as ``if vecmax(v(node)) gt limit`` ran without an error message
but was always false, so the printed peak sg13_lv voltage stayed at its first value (0.40 V) while the
tail nodes reached 0.70 V. The bench now assigns the function's result with ``let`` and compares that
vector, and it uses the word operators (``gt``, ``lt``, ``eq``, ``ne``, ``and``, ``or``), because ``<``,
``&`` and ``|`` gave no result in ``let`` expressions either.

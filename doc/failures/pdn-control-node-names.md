# Node name read as an operator in the control block

A trial deck named its node `lt` and computed `mag(v(lt))` in the `.control` block. ngspice read `lt` as the less-than operator, rejected the expression, and every measure on that vector failed.

The bench nodes are now whole words (`lane_open`, `lane_tuned`), and no node is named after a control operator (`lt`, `gt`, `le`, `ge`, `eq`, `ne`, `and`, `or`, `not`).

kind = "analog"

[[spec]]
name = "tree_compliance"
figure = "tree.change_pct"
max = 2
unit = "%"
about = "Tree compliance"

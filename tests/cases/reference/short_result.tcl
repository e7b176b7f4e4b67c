# A 3 x 3 result for the comparison tests. Against kit_inv_1 in kit.lib, the points
# left out are the 0.0742 pF column in cell_rise (3), and the 0.01 ns row and the
# 0.0742 pF column in rise_transition (3 + 2), 8 in all. The 9s lie there only.
status ok
cell kit_inv_1
slews {0.01 0.1 1.5}
loads {0.0005 0.01 0.0742}
groups {{input A output Y sense negative_unate when {} cell_rise {1.1 1.2 9 1.3 0.5 9 1.0 1.0 9} cell_fall {2 2 2 2 2 2 2 2 2.2} rise_transition {9 9 9 1.0 1.4 9 1.0 0.8 9} fall_transition {1 1 1 1 1 1 1 1 1}}}

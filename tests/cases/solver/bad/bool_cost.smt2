(set-logic QF_LIA)
(declare-const x Int)
(declare-const cost Bool)
(assert (= cost (> x 1)))

(set-logic QF_NIA)
(declare-const x Int)
(declare-const cost Int)
(assert (= cost x))

(set-logic QF_LIA)
(declare-const x Int)
(declare-const y Int)
(declare-const cost Int)
(assert (= cost x))
(declare-const x Int)


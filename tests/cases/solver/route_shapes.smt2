; routing shapes of the generator: net 1 joins pins on Metal1 at columns 0 and 2, and
; column 1 can carry it on Metal1 or on Metal2 through two vias
(set-logic QF_LIA)
(declare-const nid_m1_0 Int)
(declare-const nid_m1_1 Int)
(declare-const nid_m1_2 Int)
(declare-const nid_m2_1 Int)
(declare-const pin_0 Bool)
(declare-const pin_2 Bool)
(declare-const u_m1_01 Bool)
(declare-const u_m1_12 Bool)
(declare-const u_via_1 Bool)
(declare-const blocked_m1_1 Bool)
(declare-const f_1_01 Int)
(declare-const f_1_12 Int)
(declare-const f_1_via Int)
(declare-const cost Int)
(assert (and (>= nid_m1_0 0) (<= nid_m1_0 2)))
(assert (and (>= nid_m1_1 0) (<= nid_m1_1 2)))
(assert (and (>= nid_m1_2 0) (<= nid_m1_2 2)))
(assert (and (>= nid_m2_1 0) (<= nid_m2_1 2)))
(assert (and (>= f_1_01 0) (<= f_1_01 1)))
(assert (and (>= f_1_12 0) (<= f_1_12 1)))
(assert (and (>= f_1_via 0) (<= f_1_via 1)))
(assert (and (>= cost 0) (<= cost 1000)))
(assert pin_0)
(assert pin_2)
(assert (=> pin_0 (= nid_m1_0 1)))
(assert (=> pin_2 (= nid_m1_2 1)))
(assert (or (= nid_m1_1 0) (= nid_m1_1 2)))
(assert (=> blocked_m1_1 (= nid_m1_1 2)))
(assert blocked_m1_1)
(assert (=> (> f_1_01 0) (and u_m1_01 (= nid_m1_1 1))))
(assert (=> (> f_1_12 0) (and u_m1_12 (= nid_m1_1 1))))
(assert (=> (> f_1_via 0) (and u_via_1 (= nid_m2_1 1))))
(assert (or (not pin_0) (not u_m1_01) (and (= nid_m1_0 nid_m1_1) u_m1_01)))
(assert (or (not u_m1_12) (not (not (= nid_m1_2 0))) (and (= nid_m1_1 nid_m1_2) u_m1_12)))
(assert (or (not u_m1_01) (not u_via_1)))
(assert (=> u_via_1 (and (= nid_m2_1 nid_m1_0) (not (= nid_m2_1 0)))))
(assert (= (+ f_1_01 f_1_via) (+ f_1_12 f_1_via)))
(assert (or (= f_1_01 1) (= f_1_via 1)))
(assert (=> (not (= nid_m2_1 0)) (or u_via_1 u_m1_01)))
(assert (=> u_via_1 (or (> f_1_via 0) (> f_1_01 0))))
(assert (<= (+ (ite u_m1_01 1 0) (ite u_via_1 1 0)) 1))
; cost at the optimum
; route.rs writes each used edge as (* weight (ite u 1 0)), with a Metal1 wire weighed by its
; length in grid units and a via by 100000. This case has the same form with the small weights
; 59 and 68, and adds nid_m2_1, which route.rs never puts in the cost.
;   cost = 59 * u_m1_01 + 59 * u_m1_12 + 68 * u_via_1 + nid_m2_1 = 0 + 0 + 68 + 1 = 69
; blocked_m1_1 holds m1_1 at net 2, so neither Metal1 edge can join it to the net 1 pins on
; either side: u_m1_01 and u_m1_12 are false and f_1_01 and f_1_12 stay 0. The flow of net 1
; then takes the via (f_1_via = 1), which sets u_via_1 and labels m2_1 with net 1. Every
; variable is forced, so 69 is the only cost that the model allows.
(assert (= cost (+ (* 59 (ite u_m1_01 1 0)) (* 59 (ite u_m1_12 1 0)) (* 68 (ite u_via_1 1 0)) nid_m2_1)))

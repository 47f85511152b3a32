; placement of nand2 in at most 3 columns, written by hand for the devices of tests/cases/order/nand2.cdl
; in a reduced form of the generator's model, with each share spelled out per device pair and
; a cost that weighs ncol rather than sites
(set-logic QF_LIA)
(declare-const col_MN0 Int)
(declare-const flip_MN0 Bool)
(declare-const col_MN1 Int)
(declare-const flip_MN1 Bool)
(declare-const col_MP0 Int)
(declare-const flip_MP0 Bool)
(declare-const col_MP1 Int)
(declare-const flip_MP1 Bool)
(declare-const ncol Int)
(declare-const share_n_0 Bool)
(declare-const share_n_1 Bool)
(declare-const breaks_n Int)
(declare-const share_p_0 Bool)
(declare-const share_p_1 Bool)
(declare-const breaks_p Int)
(declare-const cost Int)
(assert (and (>= ncol 1) (<= ncol 3)))
(assert (and (>= col_MN0 0) (< col_MN0 ncol)))
(assert (and (>= col_MN1 0) (< col_MN1 ncol)))
(assert (and (>= col_MP0 0) (< col_MP0 ncol)))
(assert (and (>= col_MP1 0) (< col_MP1 ncol)))
(assert (distinct col_MN0 col_MN1))
(assert (distinct col_MP0 col_MP1))
(assert (=> (> ncol 0) (or (= col_MN0 0) (= col_MN1 0) (= col_MP0 0) (= col_MP1 0))))
(assert (=> (> ncol 1) (or (= col_MN0 1) (= col_MN1 1) (= col_MP0 1) (= col_MP1 1))))
(assert (=> (> ncol 2) (or (= col_MN0 2) (= col_MN1 2) (= col_MP0 2) (= col_MP1 2))))
(assert (not (= col_MP0 col_MN1)))
(assert (not (= col_MP1 col_MN0)))
(assert (= share_n_0 (or (and (= col_MN0 0) (= col_MN1 1) (or (and (not flip_MN0) (not flip_MN1)))) (and (= col_MN1 0) (= col_MN0 1) (or (and flip_MN1 flip_MN0))))))
(assert (= share_n_1 (or (and (= col_MN0 1) (= col_MN1 2) (or (and (not flip_MN0) (not flip_MN1)))) (and (= col_MN1 1) (= col_MN0 2) (or (and flip_MN1 flip_MN0))))))
(assert (= breaks_n (- 1 (+ (ite share_n_0 1 0) (ite share_n_1 1 0)))))
(assert (= share_p_0 (or (and (= col_MP0 0) (= col_MP1 1) (or (and (not flip_MP0) flip_MP1) (and flip_MP0 (not flip_MP1)))) (and (= col_MP1 0) (= col_MP0 1) (or (and (not flip_MP1) flip_MP0) (and flip_MP1 (not flip_MP0)))))))
(assert (= share_p_1 (or (and (= col_MP0 1) (= col_MP1 2) (or (and (not flip_MP0) flip_MP1) (and flip_MP0 (not flip_MP1)))) (and (= col_MP1 1) (= col_MP0 2) (or (and (not flip_MP1) flip_MP0) (and flip_MP1 (not flip_MP0)))))))
(assert (= breaks_p (- 1 (+ (ite share_p_0 1 0) (ite share_p_1 1 0)))))
; cost at the optimum
; a column weighs 100, more than the 2 breaks that both rows can have together.
;   cost = 100 * ncol + breaks_n + breaks_p = 200 + 0 + 0 = 200
; MN0 and MN1 need columns of their own, so ncol is at least 2. At ncol = 2 the gate rules put
; MP0 over MN0 (gate A) and MP1 over MN1 (gate B). The n row is the chain Y, MN0, net1, MN1,
; VSS and shares net1 with MN0 left of MN1 and neither flipped, or in mirror image with both
; flipped. MP0 and MP1 lie in parallel between Y and VDD and share one of them whenever their
; flips differ, in either order. Both rows thus run without a break, and four placements
; reach 200 (two and their mirror images). Three columns cost at least 300.
; breaks_n and breaks_p have no bounds of their own, but neither can go below 0 because
; share_n_0 and share_n_1 would need MN0 and MN1 in columns 0 and 1 and in columns 1 and 2
; at once (and likewise in the p row).
(assert (= cost (+ (* 100 ncol) breaks_n breaks_p)))
(check-sat)

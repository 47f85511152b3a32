#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

EXIT_OK = 0
EXIT_ERROR = 1
EXIT_MISSING = 2
EXIT_INFEASIBLE = 3
EXIT_UNKNOWN = 4

DEFAULT_CONFIG = Path(__file__).resolve().parent / "solver.toml"
SOLVERS = ("z3", "cpsat")
MODES = ("minimize", "tighten")
LOGIC = "QF_LIA"
SORTS = ("Bool", "Int")
IGNORED_COMMANDS = ("check-sat", "exit")
SYMBOL = re.compile(r"[A-Za-z~!@$%^&*_+=<>.?/-][A-Za-z0-9~!@$%^&*_+=<>.?/-]*\Z")
RLIMIT_MAX = 2**32 - 1
# a tightened cost below minus this is taken as a cost with no lower bound
UNBOUNDED_COST = 2**62
TOKEN = re.compile(r'[()]|[^\s();|"]+|[|"]|;.*')


class Failure(Exception):
    def __init__(self, code, message):
        super().__init__(message)
        self.code = code


@dataclass
class Command:
    head: str
    args: list
    line: int


@dataclass
class Model:
    path: Path
    text: str
    constants: dict = field(default_factory=dict)
    assert_lines: list = field(default_factory=list)


@dataclass
class Outcome:
    status: str
    values: dict = None
    cost: int = None
    proven: bool = False
    count: int = 0
    reason: str = ""
    steps: list = field(default_factory=list)


# s-expression reader

def tokenize(text, path):
    tokens = []
    for line, content in enumerate(text.split("\n"), 1):
        for token in TOKEN.findall(content):
            if token[0] == ";":
                break
            if token in ("|", '"'):
                raise Failure(EXIT_ERROR, f"{path}:{line}: quoted symbols and strings are not part of the dialect")
            tokens.append((token, line))
    return tokens


def read_commands(text, path):
    commands = []
    stack = []
    for token, line in tokenize(text, path):
        if token == "(":
            stack.append(([], line))
        elif token == ")":
            if not stack:
                raise Failure(EXIT_ERROR, f"{path}:{line}: unbalanced ')'")
            items, start_line = stack.pop()
            if stack:
                stack[-1][0].append(items)
            else:
                if not items or not isinstance(items[0], str):
                    raise Failure(EXIT_ERROR, f"{path}:{start_line}: a command must start with its name")
                commands.append(Command(items[0], items[1:], start_line))
        elif stack:
            stack[-1][0].append(token)
        else:
            raise Failure(EXIT_ERROR, f"{path}:{line}: '{token}' outside a command")
    if stack:
        raise Failure(EXIT_ERROR, f"{path}:{stack[-1][1]}: unbalanced '('")
    return commands


def load_model(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Failure(EXIT_MISSING, f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(EXIT_ERROR, f"{path}: cannot read ({error})")

    model = Model(path, text)
    for command in read_commands(text, path):
        where = f"{path}:{command.line}"
        if command.head == "set-logic":
            if command.args != [LOGIC]:
                raise Failure(EXIT_ERROR, f"{where}: logic must be {LOGIC}")
        elif command.head == "declare-const":
            if len(command.args) != 2 or not all(isinstance(arg, str) for arg in command.args):
                raise Failure(EXIT_ERROR, f"{where}: declare-const takes a name and a sort")
            name, sort = command.args
            if not SYMBOL.match(name):
                raise Failure(EXIT_ERROR, f"{where}: bad constant name '{name}'")
            if sort not in SORTS:
                raise Failure(EXIT_ERROR, f"{where}: sort {sort} of '{name}' is not Bool or Int")
            if name in model.constants:
                raise Failure(EXIT_ERROR, f"{where}: '{name}' declared twice")
            model.constants[name] = sort
        elif command.head == "assert":
            if len(command.args) != 1:
                raise Failure(EXIT_ERROR, f"{where}: assert takes one term")
            model.assert_lines.append(command.line)
        elif command.head in IGNORED_COMMANDS:
            continue
        else:
            raise Failure(EXIT_ERROR, f"{where}: command '{command.head}' is not part of the dialect")

    if model.constants.get("cost") != "Int":
        raise Failure(EXIT_ERROR, f"{path}: no Int constant 'cost'")
    return model


# z3 parse and dialect walk

QUANTIFIED = -1


class Node:
    __slots__ = ("kind", "sort", "children", "name", "value", "pointer")


class Terms:
    # each distinct term is read once through the C interface of z3, because every call through
    # its term objects builds a wrapper and counts references. A term is keyed by its address,
    # which stays fixed while the assertions hold it.
    def __init__(self, z3, context, assertions):
        self.z3 = z3
        self.context = context
        self.reference = context.ref()
        self.assertions = assertions
        self.nodes = {}
        self.order = []
        self.declarations = {}
        pointers = [assertion.as_ast() for assertion in assertions]
        self.roots = [pointer.value for pointer in pointers]

        # children are listed before their parents in order
        stack = list(zip(self.roots, pointers))
        while stack:
            entry = stack.pop()
            if type(entry) is int:
                self.order.append(entry)
                continue
            key, pointer = entry
            if key in self.nodes:
                continue
            node, arguments = self.read(pointer)
            self.nodes[key] = node
            stack.append(key)
            stack.extend(zip(node.children, arguments))

    def read(self, pointer):
        z3 = self.z3
        reference = self.reference
        node = Node()
        node.pointer = pointer
        node.value = None
        node.children = ()
        if z3.Z3_get_ast_kind(reference, pointer) not in (z3.Z3_APP_AST, z3.Z3_NUMERAL_AST):
            node.kind = node.sort = QUANTIFIED
            node.name = None
            return node, []
        node.kind, node.sort, node.name = self.declaration(z3.Z3_get_app_decl(reference, pointer))
        if node.kind == z3.Z3_OP_ANUM and node.sort == z3.Z3_INT_SORT:
            node.value = int(z3.Z3_get_numeral_string(reference, pointer))
        count = z3.Z3_get_app_num_args(reference, pointer)
        arguments = [z3.Z3_get_app_arg(reference, pointer, index) for index in range(count)]
        node.children = tuple(argument.value for argument in arguments)
        return node, arguments

    def declaration(self, declaration):
        z3 = self.z3
        reference = self.reference
        key = declaration.value
        if key not in self.declarations:
            kind = z3.Z3_get_decl_kind(reference, declaration)
            sort = z3.Z3_get_sort_kind(reference, z3.Z3_get_range(reference, declaration))
            name = None
            if kind == z3.Z3_OP_UNINTERPRETED:
                name = z3.Z3_get_symbol_string(reference, z3.Z3_get_decl_name(reference, declaration))
            self.declarations[key] = (kind, sort, name)
        return self.declarations[key]

    def expression(self, key):
        return self.z3.ExprRef(self.nodes[key].pointer, self.context)

    def identity(self, key):
        return self.z3.Z3_get_ast_id(self.reference, self.nodes[key].pointer)


def z3_terms(model, z3, context):
    try:
        assertions = list(z3.parse_smt2_string(model.text, ctx=context))
    except z3.Z3Exception as error:
        message = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
        raise Failure(EXIT_ERROR, f"{model.path}: z3 parse error: {message.strip()}")

    lines = model.assert_lines
    if len(assertions) != len(lines):
        raise Failure(EXIT_ERROR, f"{model.path}: z3 read {len(assertions)} assertions, the file has {len(lines)}")
    terms = Terms(z3, context, assertions)
    offending = dialect_offences(terms, model, z3)
    for assertion, key, line in zip(assertions, terms.roots, lines):
        if key in offending:
            # check_dialect names the first offence in its own walk order
            where = f"{model.path}:{line}"
            check_dialect(assertion, model, z3, where)
            raise Failure(EXIT_ERROR, f"{where}: term outside the dialect")
    return terms


def z3_assertions(model, z3, context):
    return z3_terms(model, z3, context).assertions


def dialect_operators(z3):
    return {
        z3.Z3_OP_TRUE, z3.Z3_OP_FALSE, z3.Z3_OP_ANUM,
        z3.Z3_OP_AND, z3.Z3_OP_OR, z3.Z3_OP_NOT, z3.Z3_OP_IMPLIES, z3.Z3_OP_ITE,
        z3.Z3_OP_EQ, z3.Z3_OP_DISTINCT,
        z3.Z3_OP_LE, z3.Z3_OP_LT, z3.Z3_OP_GE, z3.Z3_OP_GT,
        z3.Z3_OP_ADD, z3.Z3_OP_SUB, z3.Z3_OP_UMINUS, z3.Z3_OP_MUL,
    }


def dialect_offences(terms, model, z3):
    allowed = dialect_operators(z3)
    sorts = {z3.Z3_BOOL_SORT, z3.Z3_INT_SORT}
    offending = set()
    constant = {}
    for key in terms.order:
        node = terms.nodes[key]
        if node.kind == z3.Z3_OP_UNINTERPRETED:
            constant[key] = False
            if node.sort not in sorts or node.children or node.name not in model.constants:
                offending.add(key)
            continue
        flags = [constant[child] for child in node.children]
        constant[key] = all(flags)
        if (node.sort not in sorts or node.kind not in allowed
                or node.kind == z3.Z3_OP_ANUM and node.value is None
                or node.kind == z3.Z3_OP_MUL and flags.count(False) > 1
                or not offending.isdisjoint(node.children)):
            offending.add(key)
    return offending


def check_dialect(root, model, z3, where):
    allowed = dialect_operators(z3)
    sorts = {z3.Z3_BOOL_SORT, z3.Z3_INT_SORT}
    constant = {}
    stack = [(root, False)]
    while stack:
        term, visited = stack.pop()
        key = term.get_id()
        if key in constant:
            continue
        if visited:
            flags = [constant[child.get_id()] for child in term.children()]
            if term.decl().kind() == z3.Z3_OP_MUL and flags.count(False) > 1:
                raise Failure(EXIT_ERROR, f"{where}: non-linear product '{term}'")
            constant[key] = all(flags)
            continue

        if z3.is_quantifier(term) or z3.is_var(term):
            raise Failure(EXIT_ERROR, f"{where}: quantifiers are not part of the dialect")
        if term.sort().kind() not in sorts:
            raise Failure(EXIT_ERROR, f"{where}: term of sort {term.sort()} in '{term}'")
        decl = term.decl()
        kind = decl.kind()
        if kind == z3.Z3_OP_UNINTERPRETED:
            if term.num_args() or decl.name() not in model.constants:
                raise Failure(EXIT_ERROR, f"{where}: function '{decl.name()}' is not part of the dialect")
            constant[key] = False
            continue
        if kind not in allowed:
            raise Failure(EXIT_ERROR, f"{where}: operator '{decl.name()}' is not part of the dialect")
        if kind == z3.Z3_OP_ANUM and not z3.is_int_value(term):
            raise Failure(EXIT_ERROR, f"{where}: literal {term} is not an integer")
        stack.append((term, True))
        stack.extend((child, False) for child in term.children())


# z3 back end

def z3_statistic(solver, key):
    statistics = solver.statistics()
    return int(statistics.get_key_value(key)) if key in statistics.keys() else 0


def z3_values(model, z3_model, z3, context):
    values = {}
    for name, sort in model.constants.items():
        term = z3.Int(name, context) if sort == "Int" else z3.Bool(name, context)
        value = z3_model.eval(term, model_completion=True)
        values[name] = value.as_long() if sort == "Int" else z3.is_true(value)
    return values


def solve_z3(model, mode, config, finite=False):
    import z3

    settings = config["z3"]
    z3.set_param("smt.random_seed", settings["seed"])
    z3.set_param("sat.random_seed", settings["seed"])
    z3.set_param("parallel.enable", False)
    z3.set_param("sat.threads", 1)
    z3.set_param("smt.threads", 1)

    # a context of its own keeps the resource count from earlier solves out of this one
    context = z3.Context()
    assertions = z3_assertions(model, z3, context)
    cost = z3.Int("cost", context)

    if mode == "minimize":
        optimizer = z3.Optimize(ctx=context)
        optimizer.set("rlimit", settings["rlimit_minimize"])
        optimizer.add(assertions)
        objective = optimizer.minimize(cost)
        result = optimizer.check()
        count = z3_statistic(optimizer, "rlimit count")
        if result == z3.unsat:
            return Outcome("infeasible", count=count)
        if result != z3.sat:
            return Outcome("unknown", count=count, reason=optimizer.reason_unknown())
        if not z3.is_int_value(optimizer.lower(objective)):
            raise Failure(EXIT_ERROR, f"{model.path}: cost has no lower bound")
        values = z3_values(model, optimizer.model(), z3, context)
        return Outcome("optimal", values, values["cost"], True, count)

    # the budget covers the whole loop; after the first solution each probe asks for a cost at
    # most a bound below the best, with a step that doubles until a probe fails and is bisected
    # after that, and a probe that runs out of its share of the budget moves the next probe up
    # without ruling anything out
    if finite:
        budget = settings["rlimit_place"]
        solver = z3.SolverFor("QF_FD", ctx=context)
    else:
        budget = settings["rlimit_tighten"]
        solver = z3.Solver(ctx=context)
    solver.add(assertions)
    best = None
    floor = None
    proven_floor = True
    step = 1
    count = 0
    reason = ""
    steps = []
    while True:
        left = budget - count
        if left <= 0:
            reason = "count budget spent"
            break
        if best is None:
            bound = None
            share = left
        else:
            if floor is not None and floor >= best["cost"]:
                if proven_floor:
                    return Outcome("optimal", best, best["cost"], True, count, steps=steps)
                reason = "probes below the best cost ran out of their share of the budget"
                break
            bound = best["cost"] - step if floor is None else floor + (best["cost"] - 1 - floor) // 2
            share = max(left // 2, 1)
        solver.push()
        if bound is not None:
            solver.add(cost <= bound)
        solver.set("rlimit", min(share, RLIMIT_MAX))
        result = solver.check()
        count = z3_statistic(solver, "rlimit count")
        found = z3_values(model, solver.model(), z3, context) if result == z3.sat else None
        solver.pop()
        if result == z3.sat:
            best = found
            if best["cost"] < -UNBOUNDED_COST:
                raise Failure(EXIT_ERROR, f"{model.path}: cost has no lower bound (it reached {best['cost']})")
            steps.append([best["cost"], count])
            solver.add(cost < best["cost"])
            step = min(step * 2, UNBOUNDED_COST)
        elif result == z3.unsat:
            if bound is None:
                return Outcome("infeasible", count=count)
            floor = bound + 1
            solver.add(cost > bound)
        elif bound is None:
            reason = solver.reason_unknown()
            # the finite-domain solver gives up at once on an Int without constant bounds
            if finite and "interpreted functions sent to SAT solver" in reason:
                raise Failure(EXIT_ERROR, f"{model.path}: the finite-domain solver needs constant bounds on every Int "
                                          f"({reason.splitlines()[0]})")
            if count >= budget:
                reason = f"count budget spent, z3 says {reason}"
            break
        else:
            floor = bound + 1
            proven_floor = False
    if best is None:
        return Outcome("unknown", count=count, reason=reason)
    return Outcome("feasible", best, best["cost"], False, count, reason, steps)


# CP-SAT back end

CPSAT_BOUND_ROUNDS = 50
UNBOUNDED = (None, None)


@dataclass
class Linear:
    coefficients: dict = field(default_factory=dict)
    offset: int = 0
    ites: list = field(default_factory=list)


def scaled(coefficient, bound):
    low, high = bound if coefficient >= 0 else bound[::-1]
    return (None if low is None else coefficient * low, None if high is None else coefficient * high)


def added(first, second):
    return tuple(None if a is None or b is None else a + b for a, b in zip(first, second))


class CpsatTranslator:
    def __init__(self, model, terms, cp_model):
        z3 = self.z3 = terms.z3
        self.terms = terms
        self.nodes = terms.nodes
        self.cp = cp_model.CpModel()
        self.linear_expression = cp_model.LinearExpr
        self.declared = model.constants
        self.bounds = {}
        self.literals = {}
        self.forms = {}
        self.expressions = {}
        self.ite_variables = {}
        self.comparisons = {z3.Z3_OP_LE: "<=", z3.Z3_OP_LT: "<", z3.Z3_OP_GE: ">=", z3.Z3_OP_GT: ">",
                            z3.Z3_OP_EQ: "="}

    # linear forms and their spans

    def linear(self, key, scale=1, form=None):
        z3 = self.z3
        form = Linear() if form is None else form
        node = self.nodes[key]
        kind = node.kind
        children = node.children
        if kind == z3.Z3_OP_ANUM:
            form.offset += scale * node.value
        elif kind == z3.Z3_OP_UNINTERPRETED:
            name = node.name
            form.coefficients[name] = form.coefficients.get(name, 0) + scale
        elif kind == z3.Z3_OP_ADD:
            for child in children:
                self.linear(child, scale, form)
        elif kind == z3.Z3_OP_UMINUS:
            self.linear(children[0], -scale, form)
        elif kind == z3.Z3_OP_SUB:
            self.linear(children[0], scale, form)
            for child in children[1:]:
                self.linear(child, -scale, form)
        elif kind == z3.Z3_OP_MUL:
            factor = 1
            variables = []
            for child in children:
                value = self.constant_value(child)
                if value is None:
                    variables.append(child)
                else:
                    factor *= value
            if variables:
                self.linear(variables[0], scale * factor, form)
            else:
                form.offset += scale * factor
        elif kind == z3.Z3_OP_ITE:
            form.ites.append((scale, key))
        else:
            raise Failure(EXIT_ERROR, f"cpsat: cannot translate the Int term '{self.terms.expression(key)}'")
        return form

    def constant_value(self, key):
        node = self.nodes[key]
        if node.kind == self.z3.Z3_OP_ANUM:
            return node.value
        if node.kind == self.z3.Z3_OP_UNINTERPRETED:
            return None
        value = self.z3.simplify(self.terms.expression(key))
        return value.as_long() if self.z3.is_int_value(value) else None

    def form(self, key):
        if key not in self.forms:
            self.forms[key] = self.linear(key)
        return self.forms[key]

    def span(self, form):
        total = (form.offset, form.offset)
        for name, coefficient in form.coefficients.items():
            total = added(total, scaled(coefficient, self.bounds.get(name, UNBOUNDED)))
        for scale, ite in form.ites:
            total = added(total, scaled(scale, self.ite_span(ite)))
        return total

    def ite_span(self, ite):
        spans = [self.span(self.form(branch)) for branch in self.nodes[ite].children[1:]]
        lows = [low for low, _ in spans]
        highs = [high for _, high in spans]
        return (None if None in lows else min(lows), None if None in highs else max(highs))

    # bounds from the top-level comparisons

    def top_level_atoms(self):
        z3 = self.z3
        atoms = []
        pending = list(self.terms.roots)
        while pending:
            node = self.nodes[pending.pop()]
            if node.kind == z3.Z3_OP_AND:
                pending.extend(node.children)
            elif node.kind in self.comparisons and self.nodes[node.children[0]].sort == z3.Z3_INT_SORT:
                for left, right in zip(node.children, node.children[1:]):
                    form = self.linear(left)
                    self.linear(right, -1, form)
                    atoms.append((self.comparisons[node.kind], form))
        return atoms

    def infer_bounds(self):
        atoms = self.top_level_atoms()
        for _ in range(CPSAT_BOUND_ROUNDS):
            changed = False
            for relation, form in atoms:
                changed |= self.narrow_atom(relation, form)
            if not changed:
                break
        # CP-SAT needs a finite domain, and a constant that no assertion uses is fixed at 0 as z3 would leave it
        used = {node.name for node in self.nodes.values() if node.kind == self.z3.Z3_OP_UNINTERPRETED}
        for name, sort in self.declared.items():
            if sort != "Int":
                continue
            if name not in used:
                self.bounds[name] = (0, 0)
            elif None in self.bounds.get(name, UNBOUNDED):
                raise Failure(EXIT_ERROR, f"cpsat: no bound on '{name}' follows from the top-level comparisons")

    def narrow_atom(self, relation, form):
        # each term's rest is the total less its own part, to stay linear in the atom's length
        terms = [(name, coefficient, scaled(coefficient, self.bounds.get(name, UNBOUNDED)))
                 for name, coefficient in form.coefficients.items() if coefficient]
        base = (form.offset, form.offset)
        for scale, ite in form.ites:
            base = added(base, scaled(scale, self.ite_span(ite)))
        sums = [0, 0]
        missing = [0, 0]
        for side in (0, 1):
            for value in [base[side]] + [span[side] for _, _, span in terms]:
                if value is None:
                    missing[side] += 1
                else:
                    sums[side] += value
        changed = False
        for name, coefficient, span in terms:
            rest = tuple(None if missing[side] - (span[side] is None) else sums[side] - (span[side] or 0)
                         for side in (0, 1))
            changed |= self.narrow(name, coefficient, relation, rest)
        return changed

    def narrow(self, name, coefficient, relation, rest):
        # coefficient * name + rest (relation) 0
        rest_low, rest_high = rest
        upper = lower = None
        if relation in ("<=", "<", "=") and rest_low is not None:
            upper = -rest_low - (relation == "<")
        if relation in (">=", ">", "=") and rest_high is not None:
            lower = -rest_high + (relation == ">")
        if coefficient < 0:
            upper, lower = (None if lower is None else -lower), (None if upper is None else -upper)
            coefficient = -coefficient
        current = self.bounds.get(name, UNBOUNDED)
        low, high = current
        if lower is not None:
            low = max(-(-lower // coefficient), low) if low is not None else -(-lower // coefficient)
        if upper is not None:
            high = min(upper // coefficient, high) if high is not None else upper // coefficient
        self.bounds[name] = (low, high)
        return (low, high) != current

    # translation

    def build(self):
        self.infer_bounds()
        if any(low > high for low, high in self.bounds.values()):
            return False
        self.variables = {}
        for name, sort in self.declared.items():
            if sort == "Bool":
                self.variables[name] = self.cp.new_bool_var(name)
            else:
                self.variables[name] = self.cp.new_int_var(*self.bounds[name], name)
        self.true = self.cp.new_bool_var("true")
        self.cp.add_bool_or([self.true])
        for key in self.terms.roots:
            self.assert_term(key)
        self.cp.minimize(self.variables["cost"])
        return True

    def expression(self, key):
        if key not in self.expressions:
            form = self.form(key)
            names = list(form.coefficients)
            variables = [self.variables[name] for name in names] + [self.ite_variable(ite) for _, ite in form.ites]
            weights = [form.coefficients[name] for name in names] + [scale for scale, _ in form.ites]
            self.expressions[key] = self.linear_expression.weighted_sum(variables, weights) + form.offset
        return self.expressions[key]

    def ite_variable(self, key):
        if key not in self.ite_variables:
            condition, then, otherwise = self.nodes[key].children
            variable = self.cp.new_int_var(*self.ite_span(key), f"ite{self.terms.identity(key)}")
            literal = self.literal(condition)
            self.cp.add(variable == self.expression(then)).only_enforce_if(literal)
            self.cp.add(variable == self.expression(otherwise)).only_enforce_if(~literal)
            self.ite_variables[key] = variable
        return self.ite_variables[key]

    def relation(self, relation, left, right):
        return self.bounded(relation, self.expression(left) - self.expression(right))

    def bounded(self, relation, difference, negate=False):
        if negate:
            relation = {"<=": ">", "<": ">=", ">=": "<", ">": "<=", "=": "!=", "!=": "="}[relation]
        if relation == "<=":
            return difference <= 0
        if relation == "<":
            return difference <= -1
        if relation == ">=":
            return difference >= 0
        if relation == ">":
            return difference >= 1
        if relation == "=":
            return difference == 0
        return difference != 0

    def reified(self, relation, left, right):
        literal = self.cp.new_bool_var("")
        difference = self.expression(left) - self.expression(right)
        self.cp.add(self.bounded(relation, difference)).only_enforce_if(literal)
        self.cp.add(self.bounded(relation, difference, negate=True)).only_enforce_if(~literal)
        return literal

    def conjunction(self, literals):
        literal = self.cp.new_bool_var("")
        self.cp.add_bool_and(literals).only_enforce_if(literal)
        self.cp.add_bool_or([~item for item in literals]).only_enforce_if(~literal)
        return literal

    def same(self, first, second):
        literal = self.cp.new_bool_var("")
        for a, b in ((first, second), (~first, ~second)):
            self.cp.add_bool_or([~literal, a, ~b])
            self.cp.add_bool_or([literal, a, b])
        return literal

    def literal(self, key):
        if key not in self.literals:
            self.literals[key] = self.new_literal(key)
        return self.literals[key]

    def new_literal(self, key):
        z3 = self.z3
        node = self.nodes[key]
        kind = node.kind
        children = node.children
        is_int = bool(children) and self.nodes[children[0]].sort == z3.Z3_INT_SORT
        if kind == z3.Z3_OP_TRUE:
            return self.true
        if kind == z3.Z3_OP_FALSE:
            return ~self.true
        if kind == z3.Z3_OP_UNINTERPRETED:
            return self.variables[node.name]
        if kind == z3.Z3_OP_NOT:
            return ~self.literal(children[0])
        if kind == z3.Z3_OP_AND:
            return self.conjunction([self.literal(child) for child in children])
        if kind == z3.Z3_OP_OR:
            return ~self.conjunction([~self.literal(child) for child in children])
        if kind == z3.Z3_OP_IMPLIES:
            return ~self.conjunction([self.literal(children[0]), ~self.literal(children[1])])
        if kind == z3.Z3_OP_ITE:
            condition, then, otherwise = (self.literal(child) for child in children)
            return ~self.conjunction([~self.conjunction([condition, then]),
                                      ~self.conjunction([~condition, otherwise])])
        if kind in self.comparisons and is_int:
            pairs = list(zip(children, children[1:]))
            return self.conjunction([self.reified(self.comparisons[kind], *pair) for pair in pairs])
        if kind == z3.Z3_OP_EQ:
            literals = [self.literal(child) for child in children]
            return self.conjunction([self.same(literals[0], other) for other in literals[1:]])
        if kind == z3.Z3_OP_DISTINCT and is_int:
            pairs = [(a, b) for index, a in enumerate(children) for b in children[index + 1:]]
            return self.conjunction([self.reified("!=", *pair) for pair in pairs])
        if kind == z3.Z3_OP_DISTINCT:
            if len(children) > 2:
                return ~self.true
            return ~self.same(self.literal(children[0]), self.literal(children[1]))
        raise Failure(EXIT_ERROR, f"cpsat: cannot translate '{self.terms.expression(key)}'")

    def assert_term(self, key):
        z3 = self.z3
        node = self.nodes[key]
        kind = node.kind
        children = node.children
        is_int = bool(children) and self.nodes[children[0]].sort == z3.Z3_INT_SORT
        if kind == z3.Z3_OP_AND:
            for child in children:
                self.assert_term(child)
        elif kind in self.comparisons and is_int:
            for left, right in zip(children, children[1:]):
                self.cp.add(self.relation(self.comparisons[kind], left, right))
        elif kind == z3.Z3_OP_DISTINCT and is_int:
            self.cp.add_all_different([self.expression(child) for child in children])
        else:
            self.cp.add_bool_or([self.literal(key)])


def solve_cpsat(model, mode, config, finite=False):
    import z3
    from ortools.sat.python import cp_model

    settings = config["cpsat"]
    context = z3.Context()
    terms = z3_terms(model, z3, context)
    assertions = terms.assertions
    translator = CpsatTranslator(model, terms, cp_model)
    if not translator.build():
        return Outcome("infeasible", reason="bounds of the top-level comparisons cross")

    # tighten runs the same search and keeps a solution that the conflict limit left unproven
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = settings["seed"]
    routing = mode == "tighten" and not finite
    solver.parameters.max_number_of_conflicts = settings["conflicts_route" if routing else "conflicts"]
    status = solver.solve(translator.cp)
    count = int(solver.num_conflicts)

    if status == cp_model.MODEL_INVALID:
        raise Failure(EXIT_ERROR, f"cpsat: model invalid: {translator.cp.validate()}")
    if status == cp_model.INFEASIBLE:
        return Outcome("infeasible", count=count)
    if status == cp_model.OPTIMAL:
        proven = True
    elif status == cp_model.FEASIBLE and mode == "tighten":
        proven = False
    else:
        return Outcome("unknown", count=count, reason=f"cpsat status {status.name} after {count} conflicts")

    values = {}
    for name, sort in model.constants.items():
        variable = translator.variables[name]
        values[name] = solver.boolean_value(variable) if sort == "Bool" else int(solver.value(variable))
    failed = z3_rejects(assertions, model, values, z3, context)
    if failed:
        raise Failure(EXIT_ERROR, f"cpsat: the solution breaks the model's assertion {failed}, so the translation is wrong")
    status = "optimal" if proven else "feasible"
    return Outcome(status, values, values["cost"], proven, count)


def z3_rejects(assertions, model, values, z3, context):
    """The first assertion that the values break, as text, or None."""
    pairs = []
    for name, sort in model.constants.items():
        if sort == "Int":
            pairs.append((z3.Int(name, context), z3.IntVal(values[name], context)))
        else:
            pairs.append((z3.Bool(name, context), z3.BoolVal(bool(values[name]), context)))
    whole = z3.substitute(z3.And(assertions, context), *pairs)
    if z3.is_true(z3.simplify(whole)):
        return None
    for assertion in assertions:
        if not z3.is_true(z3.simplify(z3.substitute(assertion, *pairs))):
            return str(assertion)[:200]
    return "of the whole model"


BACKENDS = {"z3": solve_z3, "cpsat": solve_cpsat}


# configuration

def load_config(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise Failure(EXIT_MISSING, f"{path}: no such file")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(EXIT_ERROR, f"{path}: {error}")

    required = {
        "z3": ("seed", "rlimit_minimize", "rlimit_tighten", "rlimit_place"),
        "cpsat": ("seed", "conflicts", "conflicts_route"),
    }
    for table, keys in required.items():
        section = config.get(table)
        if not isinstance(section, dict):
            raise Failure(EXIT_ERROR, f"{path}: no [{table}] table")
        for key in keys:
            value = section.get(key)
            if type(value) is not int or value < 0 or value > RLIMIT_MAX:
                raise Failure(EXIT_ERROR, f"{path}: [{table}] {key} must be an integer from 0 to {RLIMIT_MAX}")
            if key != "seed" and value == 0:
                raise Failure(EXIT_ERROR, f"{path}: [{table}] {key} must be positive (0 would mean no limit)")
    return config


# output

def format_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return str(value)


def write_atomic(path, text):
    path = Path(path)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent or ".")
    try:
        with os.fdopen(descriptor, "w") as handle:
            handle.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def remove_stale(path):
    if path is not None:
        Path(path).unlink(missing_ok=True)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(EXIT_ERROR)


def parse_arguments(argv):
    parser = Parser(prog="solve.py", description="Solve one SMT-LIB2 model of the gec dialect.")
    parser.add_argument("--solver", required=True, choices=SOLVERS)
    parser.add_argument("--mode", required=True, choices=MODES)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--stats", type=Path)
    parser.add_argument("--finite", action="store_true",
                        help="z3's finite-domain solver under the rlimit_place count (tighten mode only)")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("model", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    remove_stale(arguments.out)
    remove_stale(arguments.stats)
    start = time.monotonic()

    try:
        config = load_config(arguments.config)
        if arguments.finite and arguments.mode != "tighten":
            raise Failure(EXIT_ERROR, "--finite works with --mode tighten only")
        model = load_model(arguments.model)
        outcome = BACKENDS[arguments.solver](model, arguments.mode, config, arguments.finite)
    except Failure as failure:
        print(f"solve.py: {failure}", file=sys.stderr)
        return failure.code
    seconds = time.monotonic() - start

    try:
        if outcome.values is not None:
            lines = [f"{name} {format_value(outcome.values[name])}\n" for name in sorted(outcome.values)]
            write_atomic(arguments.out, "".join(lines))
        if arguments.stats is not None:
            statistics = {
                "solver": arguments.solver,
                "mode": arguments.mode,
                "finite": arguments.finite,
                "status": outcome.status,
                "cost": outcome.cost,
                "proven": outcome.proven,
                "count": outcome.count,
                "seconds": round(seconds, 3),
            }
            if outcome.steps:
                statistics["steps"] = outcome.steps
            write_atomic(arguments.stats, json.dumps(statistics, indent=2) + "\n")
    except OSError as error:
        remove_stale(arguments.out)
        print(f"solve.py: cannot write results ({error})", file=sys.stderr)
        return EXIT_ERROR

    summary = f"solve.py: {arguments.solver} {arguments.mode} {outcome.status}"
    if outcome.cost is not None:
        summary += f" cost {outcome.cost}" + ("" if outcome.proven else " (not proven)")
    summary += f" count {outcome.count} in {seconds:.2f} s"
    if outcome.reason:
        summary += f" ({outcome.reason})"
    print(summary, file=sys.stderr)

    if outcome.status == "infeasible":
        print("infeasible", file=sys.stderr)
        return EXIT_INFEASIBLE
    if outcome.status == "unknown":
        print(f"unknown: {outcome.reason or 'no reason given'}", file=sys.stderr)
        return EXIT_UNKNOWN
    return EXIT_OK


if __name__ == "__main__":
    sys.exit(main())

#include "characterize/function.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "geometry/base.hpp"

namespace culvert {

// EXPRESSION TREE
struct Expression::Node {
    char op = 0;  // 'n' name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePointer = std::shared_ptr<const Expression::Node>;

class Parser {
public:
    Parser(const std::string& text, const std::string& where) : text_(text), where_(where) {}

    NodePointer parse() {
        NodePointer node = either();
        skip();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw Error(where_ + what + " in \"" + text_ + "\" at character " + std::to_string(at_ + 1));
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    static NodePointer join(char op, NodePointer left, NodePointer right) {
        auto node = std::make_shared<Expression::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePointer either() {
        NodePointer node = exclusive();
        while (take('|'))
            node = join('|', node, exclusive());
        return node;
    }

    NodePointer exclusive() {
        NodePointer node = both();
        while (take('^'))
            node = join('^', node, both());
        return node;
    }

    NodePointer both() {
        NodePointer node = single();
        while (take('&'))
            node = join('&', node, single());
        return node;
    }

    NodePointer single() {
        if (take('!'))
            return join('!', single(), nullptr);
        if (take('(')) {
            NodePointer node = either();
            if (!take(')'))
                fail("missing ')'");
            return node;
        }
        skip();
        const std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (at_ == start)
            fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "missing operand");
        auto node = std::make_shared<Expression::Node>();
        const std::string word = text_.substr(start, at_ - start);
        if (word == "0" || word == "1") {
            node->op = 'c';
            node->constant = word == "1";
        } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            fail("'" + word + "' is neither a pin nor 0 or 1");
        } else {
            node->op = 'n';
            node->name = word;
        }
        return node;
    }

    const std::string& text_;
    std::string where_;
    std::size_t at_ = 0;
};

bool evaluate(const Expression::Node& node, const std::map<std::string, bool>& inputs) {
    switch (node.op) {
        case 'c': return node.constant;
        case 'n': {
            const auto found = inputs.find(node.name);
            if (found == inputs.end())
                throw Error("no value for pin " + node.name);
            return found->second;
        }
        case '!': return !evaluate(*node.left, inputs);
        case '&': return evaluate(*node.left, inputs) && evaluate(*node.right, inputs);
        case '|': return evaluate(*node.left, inputs) || evaluate(*node.right, inputs);
        default: return evaluate(*node.left, inputs) != evaluate(*node.right, inputs);
    }
}

void collect(const Expression::Node& node, std::vector<std::string>& names) {
    if (node.op == 'n' && std::find(names.begin(), names.end(), node.name) == names.end())
        names.push_back(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

// Operands of a binary operator are parenthesised unless they are a name, a constant or a negation.
std::string text_of(const Expression::Node& node, char negation) {
    auto operand = [&](const Expression::Node& part) {
        const std::string inner = text_of(part, negation);
        return part.op == 'n' || part.op == 'c' || part.op == '!' ? inner : "(" + inner + ")";
    };
    switch (node.op) {
        case 'c': return node.constant ? "1" : "0";
        case 'n': return node.name;
        case '!': return std::string(1, negation) + operand(*node.left);
        default: return operand(*node.left) + node.op + operand(*node.right);
    }
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return {};
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}  // namespace

Expression Expression::parse(const std::string& text, const std::string& where) {
    Expression expression;
    expression.root_ = Parser(text, where).parse();
    return expression;
}

bool Expression::value(const std::map<std::string, bool>& inputs) const {
    if (!root_)
        throw Error("an empty expression has no value");
    return evaluate(*root_, inputs);
}

std::vector<std::string> Expression::names() const {
    std::vector<std::string> found;
    if (root_)
        collect(*root_, found);
    return found;
}

std::string Expression::liberty() const { return root_ ? text_of(*root_, '!') : ""; }

std::string Expression::verilog() const {
    if (!root_)
        return "";
    if (root_->op == 'c')
        return root_->constant ? "1'b1" : "1'b0";
    return text_of(*root_, '~');
}

// FUNCTION FILE
const OutputFunction& CellFunction::output(const std::string& pin) const {
    for (const OutputFunction& output : outputs)
        if (output.pin == pin)
            return output;
    throw Error(source + ": the function of " + cell + " has no output " + pin);
}

CellFunction parse_function(const std::string& text, const std::string& source_name, const std::string& cell,
                            const std::vector<std::string>& ports) {
    CellFunction function;
    function.cell = cell;
    function.source = source_name;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    std::vector<std::string> used;

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source_name + ":" + std::to_string(number) + ": ";
        if (const auto hash = line.find('#'); hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(where + "expected PIN = EXPRESSION");
        std::string pin = trim(line.substr(0, equals));
        const Expression expression = Expression::parse(trim(line.substr(equals + 1)), where);

        bool off = false;
        if (const auto dot = pin.find('.'); dot != std::string::npos) {
            if (pin.substr(dot + 1) != "three_state")
                throw Error(where + "unknown attribute '" + pin.substr(dot + 1) + "' (only three_state)");
            pin.erase(dot);
            off = true;
        }
        if (std::find(ports.begin(), ports.end(), pin) == ports.end())
            throw Error(where + "output " + pin + " is not a port of " + cell);

        auto found = std::find_if(function.outputs.begin(), function.outputs.end(),
                                  [&](const OutputFunction& output) { return output.pin == pin; });
        if (off) {
            if (found == function.outputs.end())
                throw Error(where + "the three_state line of " + pin + " must follow its function");
            if (!found->three_state.empty())
                throw Error(where + "output " + pin + " has a second three_state line");
            found->three_state = expression;
        } else {
            if (found != function.outputs.end())
                throw Error(where + "output " + pin + " is given twice");
            function.outputs.push_back({pin, expression, Expression(), number});
        }
        for (const std::string& name : expression.names()) {
            if (std::find(ports.begin(), ports.end(), name) == ports.end())
                throw Error(where + "pin " + name + " is not a port of " + cell);
            if (std::find(used.begin(), used.end(), name) == used.end())
                used.push_back(name);
        }
    }
    if (function.outputs.empty())
        throw Error(source_name + ": no output function");

    for (const std::string& port : ports)
        if (std::find(used.begin(), used.end(), port) != used.end())
            function.inputs.push_back(port);
    for (const OutputFunction& output : function.outputs)
        if (std::find(function.inputs.begin(), function.inputs.end(), output.pin) != function.inputs.end())
            throw Error(source_name + ":" + std::to_string(output.line) + ": output " + output.pin +
                        " is also used as an input");
    return function;
}

CellFunction read_function(const std::string& path, const std::string& cell, const std::vector<std::string>& ports) {
    return parse_function(read_text(path, "the function file"), path, cell, ports);
}

// SIDE STATES
std::string SideState::when() const {
    std::string text;
    for (const auto& [pin, value] : inputs)
        text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + pin;
    return text;
}

std::vector<std::map<std::string, bool>> input_states(const CellFunction& function) {
    const std::size_t count = function.inputs.size();
    if (count > 16)
        throw Error(function.cell + " has " + std::to_string(count) + " inputs, more than 16 to enumerate");
    std::vector<std::map<std::string, bool>> states;
    for (unsigned code = 0; code < (1u << count); ++code) {
        std::map<std::string, bool> state;
        for (std::size_t i = 0; i < count; ++i)
            state[function.inputs[i]] = (code >> (count - 1 - i)) & 1u;
        states.push_back(state);
    }
    return states;
}

std::vector<ArcStates> side_states(const CellFunction& function) {
    std::vector<ArcStates> arcs;
    auto arc_for = [&](const std::string& pin, const std::string& output, ArcKind kind, bool positive) -> ArcStates& {
        for (ArcStates& arc : arcs)
            if (arc.pin == pin && arc.output == output && arc.kind == kind && arc.positive == positive)
                return arc;
        arcs.push_back({pin, output, kind, positive, {}});
        return arcs.back();
    };

    for (const OutputFunction& output : function.outputs)
        for (const std::string& pin : function.inputs) {
            CellFunction others = function;
            others.inputs.erase(std::find(others.inputs.begin(), others.inputs.end(), pin));
            for (const std::map<std::string, bool>& side : input_states(others)) {
                std::map<std::string, bool> low = side, high = side;
                low[pin] = false;
                high[pin] = true;
                const bool off_low = !output.three_state.empty() && output.three_state.value(low);
                const bool off_high = !output.three_state.empty() && output.three_state.value(high);

                if (!off_low && !off_high) {
                    const bool out_low = output.function.value(low), out_high = output.function.value(high);
                    if (out_low != out_high)
                        arc_for(pin, output.pin, ArcKind::Combinational, out_high)
                            .states.push_back({side, out_high, out_high});
                } else if (off_low != off_high) {
                    const bool rising_enables = off_low;
                    const bool level = output.function.value(rising_enables ? high : low);
                    arc_for(pin, output.pin, ArcKind::ThreeStateEnable, rising_enables)
                        .states.push_back({side, rising_enables, level});
                    arc_for(pin, output.pin, ArcKind::ThreeStateDisable, !rising_enables)
                        .states.push_back({side, !rising_enables, level});
                }
            }
        }
    return arcs;
}

}  // namespace culvert

use std::collections::BTreeMap;
use std::fmt;

use crate::model::Sense;

/// A Liberty function of the forms !X, X&Y, X|Y, X^Y and parentheses.
#[derive(Clone, Debug, PartialEq)]
pub enum Function {
    Pin(String),
    Not(Box<Function>),
    And(Box<Function>, Box<Function>),
    Or(Box<Function>, Box<Function>),
    Xor(Box<Function>, Box<Function>),
}

#[derive(Clone, Debug, PartialEq)]
pub struct LogicError(pub String);

impl fmt::Display for LogicError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Function, LogicError> {
        let mut left = self.xor()?;
        while self.peek() == Some(b'|') || self.peek() == Some(b'+') {
            self.at += 1;
            left = Function::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Function, LogicError> {
        let mut left = self.and()?;
        while self.peek() == Some(b'^') {
            self.at += 1;
            left = Function::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Function, LogicError> {
        let mut left = self.unary()?;
        while self.peek() == Some(b'&') || self.peek() == Some(b'*') {
            self.at += 1;
            left = Function::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Function, LogicError> {
        match self.peek() {
            Some(b'!') => {
                self.at += 1;
                Ok(Function::Not(Box::new(self.unary()?)))
            }
            Some(b'(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(b')') {
                    return Err(LogicError(format!("no closing parenthesis at {}", self.at)));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(letter) if letter.is_ascii_alphabetic() || letter == b'_' => {
                let start = self.at;
                while self.at < self.text.len()
                    && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_')
                {
                    self.at += 1;
                }
                Ok(Function::Pin(String::from_utf8_lossy(&self.text[start..self.at]).into_owned()))
            }
            Some(other) => Err(LogicError(format!("unexpected '{}' at {}", other as char, self.at))),
            None => Err(LogicError("the function ends too soon".into())),
        }
    }
}

impl Function {
    pub fn parse(text: &str) -> Result<Function, LogicError> {
        let mut parser = Parser { text: text.as_bytes(), at: 0 };
        let function = parser.or()?;
        if parser.peek().is_some() {
            return Err(LogicError(format!("unexpected text at {} of '{text}'", parser.at)));
        }
        Ok(function)
    }

    pub fn variables(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found.sort();
        found.dedup();
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Function::Pin(name) => found.push(name.clone()),
            Function::Not(inner) => inner.collect(found),
            Function::And(left, right) | Function::Or(left, right) | Function::Xor(left, right) => {
                left.collect(found);
                right.collect(found);
            }
        }
    }

    pub fn eval(&self, state: &BTreeMap<String, bool>) -> bool {
        match self {
            Function::Pin(name) => state.get(name).copied().unwrap_or(false),
            Function::Not(inner) => !inner.eval(state),
            Function::And(left, right) => left.eval(state) && right.eval(state),
            Function::Or(left, right) => left.eval(state) || right.eval(state),
            Function::Xor(left, right) => left.eval(state) != right.eval(state),
        }
    }
}

/// Every assignment of the inputs, in binary order with the first input as the highest bit.
pub fn states(inputs: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..1usize << inputs.len())
        .map(|number| {
            inputs
                .iter()
                .enumerate()
                .map(|(index, name)| (name.clone(), number >> (inputs.len() - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

/// A Liberty `when` for the given inputs of a state, such as "A&!B".
pub fn condition(state: &BTreeMap<String, bool>, inputs: &[String]) -> String {
    inputs
        .iter()
        .map(|name| if state[name] { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// One input switching while the others hold a state in which the output follows it.
#[derive(Clone, Debug, PartialEq)]
pub struct Sensitised {
    pub input: String,
    pub sense: Sense,
    /// the other inputs' levels
    pub side: BTreeMap<String, bool>,
}

/// Every side state that sensitises each input, with the arc's sense. An input that the
/// output follows in both senses is binate, which no cell of ours is.
pub fn sensitised(function: &Function, inputs: &[String]) -> Result<Vec<Vec<Sensitised>>, LogicError> {
    let mut arcs = Vec::new();
    for input in inputs {
        let others: Vec<String> = inputs.iter().filter(|name| *name != input).cloned().collect();
        let mut found = Vec::new();
        for side in states(&others) {
            let mut low = side.clone();
            low.insert(input.clone(), false);
            let mut high = side.clone();
            high.insert(input.clone(), true);
            let (from, to) = (function.eval(&low), function.eval(&high));
            if from != to {
                let sense = if to { Sense::Positive } else { Sense::Negative };
                found.push(Sensitised { input: input.clone(), sense, side });
            }
        }
        if found.is_empty() {
            return Err(LogicError(format!("the output does not depend on {input}")));
        }
        if found.iter().any(|arc| arc.sense != found[0].sense) {
            return Err(LogicError(format!("the output is binate in {input}")));
        }
        arcs.push(found);
    }
    Ok(arcs)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn nand2_has_one_side_state_per_input() {
        let function = Function::parse("!(A&B)").unwrap();
        let arcs = sensitised(&function, &names(&["A", "B"])).unwrap();
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[0].len(), 1);
        assert_eq!(arcs[0][0].sense, Sense::Negative);
        assert!(arcs[0][0].side["B"]);
        assert!(arcs[1][0].side["A"]);
    }

    #[test]
    fn a21oi_has_three_side_states_for_b1() {
        let function = Function::parse("!((A1&A2)|B1)").unwrap();
        let arcs = sensitised(&function, &names(&["A1", "A2", "B1"])).unwrap();
        assert_eq!(arcs[2].len(), 3);
        assert!(arcs[2].iter().all(|arc| arc.sense == Sense::Negative));
    }

    #[test]
    fn binate_and_unread_inputs_fail() {
        let function = Function::parse("A^B").unwrap();
        assert!(sensitised(&function, &names(&["A", "B"])).is_err());
        let function = Function::parse("!A").unwrap();
        assert!(sensitised(&function, &names(&["A", "B"])).is_err());
    }

    #[test]
    fn garbled_functions_fail() {
        assert!(Function::parse("!(A&B").is_err());
        assert!(Function::parse("A&").is_err());
        assert!(Function::parse("A B").is_err());
        assert!(Function::parse("").is_err());
    }

    #[test]
    fn conditions_name_every_input() {
        let inputs = names(&["A", "B"]);
        let listed: Vec<String> = states(&inputs).iter().map(|state| condition(state, &inputs)).collect();
        assert_eq!(listed, ["!A&!B", "!A&B", "A&!B", "A&B"]);
    }
}

use anyhow::{bail, Result};

/// A Liberty table: rows by the first index, columns by the second, in seconds or joules
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn filled(index_1: &[f64], index_2: &[f64], value: f64) -> Table {
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: vec![vec![value; index_2.len()]; index_1.len()] }
    }
}

/// The slowest of the tables of one arc measured in several side states, entry by entry
pub fn slowest(tables: &[Table]) -> Result<Table> {
    let Some(first) = tables.first() else { bail!("no side state was measured") };
    if tables.iter().flat_map(|table| table.values.iter().flatten()).any(|value| !value.is_finite()) {
        bail!("a table holds a value that is not a number");
    }
    let mut result = first.clone();
    for table in &tables[1..] {
        if table.index_1 != first.index_1 || table.index_2 != first.index_2 {
            bail!("the side states were measured on different grids");
        }
        for (row, other) in result.values.iter_mut().zip(&table.values) {
            for (value, candidate) in row.iter_mut().zip(other) {
                *value = value.max(*candidate);
            }
        }
    }
    Ok(result)
}

/// Mean of measured figures, refusing an empty or unreadable set
pub fn mean(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        bail!("no measured value to average");
    }
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: [[f64; 2]; 2]) -> Table {
        Table { index_1: vec![5e-12, 60e-12], index_2: vec![2.0, 30.0], values: values.iter().map(|row| row.to_vec()).collect() }
    }

    #[test]
    fn the_slowest_side_state_wins_in_either_order() {
        let fast = table([[1.0, 2.0], [3.0, 9.0]]);
        let slow = table([[1.5, 2.5], [2.0, 4.0]]);
        let expected = table([[1.5, 2.5], [3.0, 9.0]]);
        assert_eq!(slowest(&[fast.clone(), slow.clone()]).unwrap(), expected);
        assert_eq!(slowest(&[slow, fast]).unwrap(), expected);
    }

    #[test]
    fn an_empty_or_mixed_set_is_an_error() {
        assert!(slowest(&[]).is_err());
        let mut other = table([[1.0, 1.0], [1.0, 1.0]]);
        other.index_2 = vec![2.0, 16.0];
        assert!(slowest(&[table([[1.0, 1.0], [1.0, 1.0]]), other]).is_err());
        assert!(slowest(&[table([[f64::NAN, 1.0], [1.0, 1.0]])]).is_err());
        assert!(slowest(&[table([[2.0, 1.0], [1.0, 1.0]]), table([[f64::NAN, 1.0], [1.0, 1.0]])]).is_err());
    }

    #[test]
    fn mean_refuses_nothing_and_nan() {
        assert!(mean(&[]).is_err());
        assert!(mean(&[1.0, f64::NAN]).is_err());
        assert_eq!(mean(&[1.0, 3.0]).unwrap(), 2.0);
    }
}
